.include csa.spice
.subckt channel in bus hit peak rst trim0 trim1 trim2 trim3 sel probe test_en test_in vth vbl vdd vddd vss
xbias ib_csa ib_shaper ib_disc ib_tdac ib_stretcher ib_buffer por vdd vss bias
xtestinj test_in test_en tp vddd vss testinj
xcsa in out pz tp por vdd vss ib_csa csa
xshaper pz sh vbl por vdd vss ib_shaper shaper
xdisc sh vth itrim hit vdd vddd vss ib_disc disc
xtdac trim0 trim1 trim2 trim3 itrim vdd vddd vss ib_tdac tdac
xstretcher sh hit rst hold peak vbl vdd vddd vss ib_stretcher stretcher
xbuffer hold sh probe sel bus vdd vddd vss ib_buffer buffer
.ends channel
