* cut stretcher hold XM2
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vss vss 0 0
Vbl vbl_src 0 0.25
Rbl vbl_src vbl 10k
Vsh sh_src 0 {vsh}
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
* The latch has two DC solutions. The bias nodes get a start and Newton more iterations,
* so that no gmin stepping wipes the node set.
.param vsh=0.27
.options itl1=1000
.nodeset v(ib_stretcher)={vdd-0.7} v(ib_buffer)={vdd-0.7} v(ib_csa)={vdd-0.5} v(ib_shaper)={vdd-0.5} v(ib_disc)={vdd-0.5} v(ib_tdac)={vdd-0.5}
.nodeset v(xstretcher.arm)={vddd} v(xstretcher.armb)=0 v(xstretcher.allow)={vddd} v(xstretcher.ad1)=0
.nodeset v(xstretcher.ad2)={vddd} v(xstretcher.ad3)=0 v(xstretcher.armd)={vddd} v(xstretcher.peakq)=0
.nodeset v(xstretcher.peakb)={vddd} v(xstretcher.peakdone)=0 v(xstretcher.en)={vddd} v(xstretcher.enb)=0
.nodeset v(xstretcher.clamp)=0 v(xstretcher.chg)={vsh+0.45} v(xstretcher.src)={vsh} v(hold)={vsh}
.nodeset v(xstretcher.dec)=0 v(xstretcher.decb)={vddd} v(xstretcher.decd)=0 v(xstretcher.spb)={vddd}
.nodeset v(xstretcher.tail)={vsh+0.7} v(xstretcher.da)=0.75 v(xstretcher.db)=0.75 v(xstretcher.pb)={vdd-0.7}
