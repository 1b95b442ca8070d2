.subckt shaper pz sh vbl por vdd vss ib

* STAGE 1 INPUT BRANCH
* Same finger, L and current density as the CSA input device, so pz sits at the CSA input level.
XMi1 fold1 pz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=2 ad=0.44 as=0.87 pd=4.16 ps=8.32 $ one of the four CSA input devices
XMn1 fold1 ndf vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=4 nf=2 ad=1.39 as=2.78 pd=10.98 ps=21.96 $ 12 uA sink, L 4 for 1/f
XMc1 out1 vcn fold1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ fold cascode
XMp1 pc1 vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2 uA load
XMp2 out1 vcp pc1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load cascode

* STAGE 1 FEEDBACK
XR1 out1 pz vss sky130_fd_pr__res_high_po_0p35 l=1408 $ 1.4 Mohm with C1, 0.87 us, so the chain peaks at 1 us with the amplifier delays
XC1 out1 pz sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5 $ 0.62 pF, 0.22 V at full scale
* While the fast mode runs, the Mz array is on and ties pz to the CSA output. The switch makes
* stage 1 a follower then, so out1 stays near its level instead of at the rail, and sh does not
* swing to the rail when the CSA releases its gate.
XMsw out1 fastb pz vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, for little charge when it opens
XMfi fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMfo fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* STAGE 2
XRin out1 n2 vss sky130_fd_pr__res_high_po_0p35 l=612 $ 610 kohm input resistor
XR2 n2 sh vss sky130_fd_pr__res_high_po_0p35 l=3496 $ 3.5 Mohm, gain 5.7, 0.87 us with C2
XC2 n2 sh sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 $ 0.25 pF, the RC pole with R2
XMa1 d1 n2 tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ NMOS pair, inputs near 1 V, area for 1/f
XMa2 d2 vref2 tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMt2 tail2 nd vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=4 ad=1.39 as=1.39 pd=10.58 ps=10.58 $ 6 uA tail
XMl1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo sh d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ output stage, 10 uA
XMos sh nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ 10 uA sink, reaches 0.25 V
XCc d2 sh sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF Miller, C2 makes feedback near unity at HF

* BASELINE HOLDER
* The output current is a fortieth of the pair's, so the loop time constant is about 2 ms on 10 pF.
XMb1 na sh tb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 $ weak inversion pair, area for offset
XMb2 nb vbl tb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMbt tb vbw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 2 nA tail
XMna na na vss vss sky130_fd_pr__nfet_01v8 w=40 l=16 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ forty output units wide, L 16 against DIBL
XMnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=16 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XMnbo vref2 nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/40 pull-down, area for offset
XMnao pu na vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/40 pull-up
XMpu pu pu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard VT, so pu sits near vref2 and both NMOS outputs see about the same VDS
XMpuo vref2 pu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCb vref2 vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF hold of the stage-2 reference

* FAST MODE UNDER POR
* The fast mode adds tail current to the holder's own pair, and the 1:40 outputs stay the only
* path into vref2, so the loop settles near the offset it has in normal operation. When the fast mode
* ends, the extra tail decays over about 100 us, so the loop follows what is left of the CSA's
* settling. A standard-VT tail is off at DC. As the tail falls, the gates of the PMOS return
* mirror give up their charge through it into vref2, too late for the slowed loop to correct.
* The capacitor on nb sends about the same charge out through the pull-down mirror.
XMtn nbs nd vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=4 ad=0.93 as=0.93 pd=7.38 ps=7.38 $ 4 uA
XMtm nbd fast nbs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtd nbd nbd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ reference of the extra tail
XMtk nbd fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the reference off after the fast mode
XMts vbf fast nbd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ ties the tail gate to its reference
XMtc vbf vbw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 2 nA, ramps the tail gate up afterwards
XCtg vbf vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, about 2 mV/us
XMbf tb vbf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 uA more tail, about 80 nA out of the 1:40 paths
XCnb nb vss sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6 $ 6 pF, balances the charge of the pull-up mirror (sh within 1 mV of its level 1 ms after the ramp)

* END OF THE FAST MODE
* While the common gate is low, the Mz array ties the CSA output to the virtual ground and stage 1
* sits at a wrong level, so the fast mode holds on after por until the CSA has released its gate.
* A copy of the 2 nA tail charges the timer from the fall of por.
XMfr tf por vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears the timer under por
XMfc tf vbw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 2 nA
XCt tf vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF
XMfk tf fast vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds tf at vdd once the fast mode has ended
XMst1 nf1 tf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ Schmitt trigger, fast high while tf is low
XMst2 fast tf nf1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMst3 fast tf nf2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMst4 nf2 tf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMst5 nf1 fast vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMst6 nf2 fast vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIAS
XMpd ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1 uA reference from bias
XMp3 nd ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp4 vcn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18
XMcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fold cascode gate
XMpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnb2 vbp nd vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18
XMcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ load cascode gate
XMcpn vcp nd vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18
XMbw vbw vbw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion reference for the nA tail
XMbwn vbw nd vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18

* GATE FILTERS OF THE STAGE-1 SOURCES
* As in the CSA: the mirrored reference noise would reach the virtual ground, so the gates
* sit behind a long low-VT transistor and a 5 pF MIM capacitor, bypassed under por.
XMfn ndf vcn nd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gate about 0.3 V up on vcn, so it conducts at every corner
XMbn ndf por nd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCfn ndf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, MIM because a MOS gate leaks more than the filter passes
XMfp vbpf vcn vbp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the same on the load gate
XMbp vbpf por vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCfp vbpf vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF to vdd

* WIRE LOADS
Cwpz pz vss 20f $ wire load estimate
Cwo1 out1 vss 10f $ wire load estimate
Cwn2 n2 vss 5f $ wire load estimate
Cwsh sh vss 15f $ wire load estimate
.ends shaper
