* cut stretcher store XM2
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vss vss 0 0
Vbl vbl_src 0 0.25
Rbl vbl_src vbl 10k
Vsh sh_src 0 0.27
Rsh sh_src sh 10k
Vhit hit 0 0
Vrst rst 0 0
Vsel sel 0 0
Vprobe probe 0 0
xbias ib_csa ib_shaper ib_disc ib_tdac ib_stretcher ib_buffer por vdd vss bias
Rcsa ib_csa vdd 500k
Rshaper ib_shaper vdd 500k
Rdisc ib_disc vdd 500k
Rtdac ib_tdac vdd 500k
xstretcher sh hit rst hold peak vbl vdd vddd vss ib_stretcher stretcher_cut
xbuffer hold sh probe sel bus vdd vddd vss ib_buffer buffer
Cbus bus 0 1p

* ARMED STATE
* Tracking a baseline-level input, the charging device carries only its kept-alive current.
* Both latches have more than one DC solution and the bias cell needs gmin stepping, which
* loses any node set, so one node of each latch is tied to its armed level. The ties carry
* only leakage at that operating point.
Varm xstretcher.armb 0 0
Vpeak xstretcher.peakq 0 0

* A held value above sh with the charging device off is also a DC solution. A leak of
* picoamperes towards sh leaves only the tracking one, and 1 Gohm is nothing against 1 pF at the
* crossover.
Rtrack xstretcher.store sh 1G
