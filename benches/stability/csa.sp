* cut csa_amp in XM1a XM1b XM1c XM1d
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vss vss 0 0
Vbl vbl_src 0 0.25
Rbl vbl_src vbl 10k
xbias ib_csa ib_shaper ib_disc ib_tdac ib_stretcher ib_buffer por vdd vss bias
Xdet in detector ileak=5p
Rten test_en 0 1k
Rtin test_in 0 1k
xtest test_in test_en tp vddd vss testinj
xamp in out g gset vrep por vdd vss ib_csa csa_amp_cut
xcore in out pz g gset vrep tp vss csa_core
xshaper pz sh vbl por vdd vss ib_shaper shaper
Csh sh 0 100f
