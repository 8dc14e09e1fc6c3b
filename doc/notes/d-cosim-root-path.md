# d_cosim does not expand $ROOT

The first `sar_io` named its compiled logic as `$ROOT/build/rtl/sar_cal_cosim.vvp`. In a plain ngspice run the path reached vvp unexpanded and lower-cased (`$root/build/...: Unable to open input file`), and d_cosim then reported zero ports and held every output at 0 without stopping the run. ngspice itself never expands environment variables in model parameters. The signoff tool replaces `$ROOT` in every deck and included file as it reads them, so the path stays in `sar_io.sp`. A hand run outside signoff must replace `$ROOT` in the same way before ngspice reads the deck.
