# sar_io_check stopped before DONE

The co-simulation check ran its transient to 1.35 µs, a length chosen before the search waited 25 clocks at code 32 after reset. With that delay DONE rises on the 76th rising CLK edge after the release at 95.2 ns, about 1.61 µs into the run, so the check ended in the middle of the search and its final levels no longer showed a finished code. It now runs to 1.8 µs, and DETEN's fall is checked against the rise of DONE, so a run that ends before DONE fails instead of printing a partial code. A shorter STARTUP or SETTLE only brings DONE earlier.

Icarus ignores `-P` for a parameter below the root module without a warning (`-Psar_bench.dut.STARTUP=12` left it at 25). The logic bench reads STARTUP and SETTLE from its sar_cal instance, so a run with other values takes a `defparam` in a separate root module on the iverilog command line, or an edited copy of rtl/sar_cal.sv.
