# NB kick from the buffer tail

In `out_buffer_check` the drive starts at full swing at t = 0. The tail node's average rises by about 100 mV, and the 200-unit tail couples that step through its Cgd into NB. NB then recovers through the diode's 1/gm and RNB against about 5 pF of gate. A 26 ns run at tt read the tail current 4% high. An 80 ns probe run at tt showed the drift decaying with a time constant near 40 ns and 0.8% still left at 72 ns, so the bench now waits 90 ns before it reads anything. In the macro the swing builds up with the oscillator rather than in one step, so the kick should be smaller there, but that case was not simulated.
