* cut twopole inn Eg
* The same loop cut at the amplifier's input, which draws no current.
Vref ref 0 0
xamp ref out out twopole_cut
Rload out 0 2k
