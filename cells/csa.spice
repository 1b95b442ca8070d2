* CHARGE-SENSITIVE AMPLIFIER: the amplifier and the drawn core, as two leaf cells.
.subckt csa in out pz tp por vdd vss ib
xamp in out g gset vrep por vdd vss ib csa_amp
xcore incore out pz g gset vrep tp vss csa_core
Vmf in incore 0 $ meter of the feedback current, for the noise bench
.ends csa
