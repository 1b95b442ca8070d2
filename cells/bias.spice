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

* POWER-ON DELAY
* The delay capacitor is charged by the supply detector's margin. The branch MLD-RL carries
* (vdd - VSG)/RL, at most 2 uA, and MLM returns a quarter of it against a quarter of the
* 1 uA threshold in MCS. The node rises only once vdd exceeds VSG(MLD) + 1 uA * RL, and the
* PTAT drop on RL cancels the temperature drift of VSG. While the core is still weak the
* margin is a quarter of a small current, so the delay cannot run out early on a slow ramp.
XMLD1 ny ny vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ four units against MLM
XMLD2 ny ny vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMLD3 ny ny vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMLD4 ny ny vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XRL ny nx vss sky130_fd_pr__res_high_po_0p35 l=800
XMLS1 nx nl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA in eight units, twice the threshold, so mismatch cannot hold por at full supply
XMLS2 nx nl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLS3 nx nl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLS4 nx nl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLS5 nx nl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLS6 nx nl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLS7 nx nl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLS8 nx nl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLM nh ny vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMCS nd nl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.25 uA threshold
XCD nd vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XMDK nh ne vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper after release

* LOW-SUPPLY HOLD
* Below a volt every device leaks, and on a slow ramp at 60 C the pull-ups could charge nd and
* set the keeper. ns follows vdd until the core runs, so it opens the pull-ups' series switch
* and drives a low-VT reset.
XMDS nd ns nh vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDR nd ns vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DETECTOR SWITCH-OFF
* The sinks are switched at their gates, so na gets back no gate charge when they stop.
XMLP nl ne na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ follows na while por is pending
XMLQ nl nf na vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ equal area, so the two injections cancel
XMLG nl nf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ grounded after release

* SCHMITT TRIGGER
XMT1 nt1 nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT2 ne nd nt1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT3 ne nd nt2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT4 nt2 nd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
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
