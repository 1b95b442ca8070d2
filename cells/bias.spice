.subckt bias ib_csa ib_shaper ib_disc ib_tdac ib_stretcher ib_buffer por vdd vss

* BETA MULTIPLIER CORE
* 0.5 uA a branch, set by the drop on R1 across the 1:4 NMOS pair
XMN1 na na vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID near 20, L 4 for matching
XMN2A nk na nr vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units against MN1
XMN2B nk na nr vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2C nk na nr vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2D nk na nr vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2K pb nc nk vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds MN2 drains, supply rejection
XR1 nr vss vss sky130_fd_pr__res_high_po_0p35 l=92 $ 47 mV at 0.5 uA, PTAT current over R
XMP1 na pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L 8 for supply rejection
XMP2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* START-UP
XMS1A ns1 ns1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ leak-level pull-up, nA at most
XMS1B ns2 vss ns1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1C ns vss ns2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS vdd ns sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ lifts ns with a fast supply edge
XMS2 ns na vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears ns once MN1 conducts
XMS3 pb ns na vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick, off once ns is low

* CASCODE BIAS
XMPC nc pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ about 150 nA
XMNC1 nc nc nc2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L 16 in two, VGS above MN1 by two Vdsat
XMNC2 nc2 nc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT SINKS
XMO1 no1 na vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2x MN1 for 1 uA
XMK1 ib_csa nc no1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, wide for 0.2 V on MO
XMO2 no2 na vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMK2 ib_shaper nc no2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO3 no3 na vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMK3 ib_disc nc no3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO4 no4 na vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMK4 ib_tdac nc no4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO5 no5 na vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMK5 ib_stretcher nc no5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO6 no6 na vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMK6 ib_buffer nc no6 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* POWER-ON TIMER
* A copy of the core current, about 10 nA, charges the timer capacitor from the moment the core
* runs, so por holds for about 100 us after the core starts, which covers a 100 us ramp. There is
* no latch: at DC the capacitor sits at vdd and por is low.
XMTA ta1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series, 1/50 of MP2
XMTB ta pb ta1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCT ta vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
XMTK vdd nf ta vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds ta above the trigger once por has fallen, so Newton cannot wander back

* SCHMITT TRIGGER
XMT1 nt1 ta vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT2 ne ta nt1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT3 ne ta nt2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT4 nt2 ta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT5 nt1 ne vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT6 nt2 ne vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT INVERTERS
XMI2P nf ne vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2N nf ne vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI3P por nf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI3N por nf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* WIRE LOADS
Cwna na vss 20f $ wire load estimate
Cwpb pb vdd 10f $ wire load estimate
Cwib1 ib_csa vss 20f $ wire load estimate
Cwib2 ib_shaper vss 20f $ wire load estimate
Cwib3 ib_disc vss 20f $ wire load estimate
Cwib4 ib_tdac vss 20f $ wire load estimate
Cwib5 ib_stretcher vss 20f $ wire load estimate
Cwib6 ib_buffer vss 20f $ wire load estimate
Cwpor por vss 30f $ wire load estimate
.ends bias
