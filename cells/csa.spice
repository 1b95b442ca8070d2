* CHARGE-SENSITIVE AMPLIFIER: the amplifier and the drawn core, as two leaf cells.
.subckt csa in out pz tp por vdd vss ib
xamp in out g gset vrep por vdd vss ib csa_amp
xcore in out pz g gset vrep tp vss csa_core
.ends csa
