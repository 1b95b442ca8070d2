* cut shaper vref2 XMa2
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
xcsa in out pz tp por vdd vss ib_csa csa
xshaper pz sh vbl por vdd vss ib_shaper shaper_cut
Csh sh 0 100f
