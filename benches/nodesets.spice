* OPERATING POINT GUESSES
* The baseline holder and the common gate run on nA, the filtered source gates hang on GOhm, and
* the bias core also has a state with no current, so Newton needs guesses. The CSA input level
* follows the corner's supply, from 0.97 V at ss_cold to 1.38 V at ff_hot, and so does the load
* gate of stage 1, from 0.58 V to 0.89 V, and the CSA load gate, from 1.04 V to 1.53 V. The gate
* of the load gate's filter sits at 0.51, 0.93 and 1.38 V at ss_cold, tt and ff_hot, each at its
* own temperature.
* Plain Newton does not converge from these guesses at any corner, so the point is always
* reached by gmin stepping. Its path turns back near 0.2 uS, and the default steps lost it at fs,
* where the transient fallback then took over. Smaller steps with more iterations each follow
* the path to the end.
.option itl2=300 gminfactor=3
.param in_guess={1.16 + (vdd - 1.8)*2.1}
.param vbp_guess={0.75 + (vdd - 1.8)*1.55}
.param vload_guess={1.30 + (vdd - 1.8)*2.4}
.param vfilter_guess={0.93 + (vdd - 1.8)*4.35}
.nodeset v(xdut.xbias.na)=0.57 v(xdut.xbias.ns)=0 v(xdut.por)=0
.nodeset v(xdut.xcsa.xamp.ndf)=0.77 v(xdut.xshaper.ndf)=0.77 v(xdut.xcsa.xamp.vbpf)={vload_guess} v(xdut.xcsa.xamp.fgn)={vfilter_guess} v(xdut.xcsa.xamp.porb)={vdd}
.nodeset v(xdut.xcsa.xamp.pc)={vdd - 0.2} v(xdut.xcsa.xamp.vcp)={1.05 + (vdd - 1.8)*2.2} v(xdut.xshaper.vbpf)={vbp_guess}
* The common gate of the standard-VT reset devices sits 0.3 to 0.6 V under the input.
.nodeset v(in)={in_guess} v(xdut.out)={in_guess + 0.05} v(xdut.pz)={in_guess} v(xdut.xcsa.g)={in_guess - 0.7}
.nodeset v(xdut.xcsa.gset)={in_guess - 0.7} v(xdut.xcsa.xamp.gtail)={in_guess - 0.1} v(xdut.xcsa.xamp.gmir)=0.5
.nodeset v(xdut.xshaper.vref2)={(0.25 + 5.7*in_guess)/6.7} v(xdut.sh)=0.25
* The power-on timers have run out at DC, so their capacitors sit at a rail.
.nodeset v(xdut.xbias.ta)={vdd} v(xdut.xcsa.xamp.rel)=0 v(xdut.xshaper.tf)={vdd} v(xdut.xshaper.fastb)={vdd} v(xdut.xshaper.vbf)={vdd}
* The stretcher's read loop holds hold at the clamped store, near VBL, with chg at its read level
* and the open hold switch pulled to vddd.
.nodeset v(xdut.hold)=0.25 v(xdut.xstretcher.inp)=0.25 v(xdut.xstretcher.store)=0.25
.nodeset v(xdut.xstretcher.chg)=0.6 v(xdut.xstretcher.src)={vddd} v(xdut.xstretcher.cz)=0.6
