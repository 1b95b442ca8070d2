* cut stretcher inp XM1
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vss vss 0 0
Vbl vbl_src 0 0.25
Rbl vbl_src vbl 10k
Vsh sh_src 0 0.27
Rsh sh_src sh 10k
Vhit hit 0 0
Vrst rst 0 0
Vsel sel 0 {vddd}
Vprobe probe 0 0
xbias ib_csa ib_shaper ib_disc ib_tdac ib_stretcher ib_buffer por vdd vss bias
Rcsa ib_csa vdd 500k
Rshaper ib_shaper vdd 500k
Rdisc ib_disc vdd 500k
Rtdac ib_tdac vdd 500k
xstretcher sh hit rst hold peak vbl vdd vddd vss ib_stretcher stretcher_cut
xbuffer hold sh probe sel bus vdd vddd vss ib_buffer buffer
Cbus bus 0 1p

* HOLDING STATE
* The read loop closes through the second stage while a value is held. Both latches have more
* than one DC solution, so one node of each is tied to its holding level, and the store is tied
* to a held level, as the charge on it is a DC state of its own.
Varm xstretcher.arm 0 0
Vpeak xstretcher.peakb 0 0
Vstore xstretcher.store 0 0.3
