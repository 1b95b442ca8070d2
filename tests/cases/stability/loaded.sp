* cut twopole y Cp1 Eb
* Unity feedback, cut where the first pole's resistor meets its capacitor and the buffer.
Vref ref 0 0
xamp ref out out twopole_cut
Rload out 0 2k
