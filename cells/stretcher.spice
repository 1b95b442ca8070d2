.subckt stretcher sh hit rst hold peak vbl vdd vddd vss ib

* BIAS
XMb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA reference
XMt tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=4 nf=1 ad=2.78 as=2.78 pd=19.78 ps=19.78 $ 2.4 uA tail

* INPUT PAIR
XM1 da inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ W/L 4 on 36 um2, less kick on sh than 64 um2 and less offset than 16 um2
XM2 db store tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to XM1
XMna da da vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L 8 for DIBL, VGS 0.74 V still leaves the pair saturated
XMnb db db vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT SELECT
* XM1 follows sh while armed (write) and the read-back output hold otherwise (read). The store
* stays on XM2 in both phases, so the pair balances at the same currents when the store is
* written and when it is read, and its offset, held on the store, cancels at hold.
* Until it is armed, inp sits at the read-back level near VBL. On a hit near the top of a small
* pulse, selecting sh takes the gate charge of XM1 from sh, which dips and then overshoots on
* the shaper's recovery, and the bus reading of the shaped peak takes the overshoot.
XMsi sh trk inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, drives a gate only
XMsh inp idl hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cwinp inp vss 2f $ wire load estimate

* OUTPUT CURRENTS
XMnbo pb db vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies I2 towards the charging side
XMpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L 4 for output resistance
XMpbo chg pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.2 uA each way at balance
XMnao chg da vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks I1, the kept-alive return of the charging side
Cwchg chg vss 1f $ wire load estimate

* CHARGING DEVICE
* MD carries the net output current into the store and turns off after the peak. While armed
* it never carries less than the 1 nA returned by MK, which keeps the loop alive at the peak.
XMd chg chg src vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, chg carries little capacitance
XMkc src chg kw vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drops the kept-alive sink once chg collapses
XMk kw nk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1 nA, 1 mV/us of downward tracking
XMkp nk ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 50 nA
XMkd nk nk vss vss sky130_fd_pr__nfet_01v8 w=21 l=8 nf=1 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ 50 times MK

* DECISION
* The store droops at 1 mV/us until the decision opens MSw, so the decision is taken early,
* with chg still about 0.1 V under its tracking level for a small pulse.
XMjd dec chg vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off once chg falls below about 0.45 V
XMjl dec ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=8 nf=1 ad=1.22 as=1.22 pd=8.98 ps=8.98 $ 500 nA load

* READ-BACK STAGE
* A second stage closes the read loop. It is cut off from chg while armed, so neither its gate
* nor the Miller capacitor loads the charging side. chg sits at its read level about where MD
* cuts off for a small pulse, so the output resistance of the mirrors adds little offset.
XMcz chg idl cz vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMr hold cz vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=1 nf=1 ad=0.37 as=0.37 pd=3.18 ps=3.18 $ VGS near 0.6 V at 3 uA, as MD at cut-off
XMrl hold ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3 uA for the second pole
XCc cz hold sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF Miller, bottom plate on the driven output
Cwhold hold vss 10f $ wire load estimate

* HOLD SWITCHES
XMsw src en store vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the dummy
XMswd store enb store vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half of MSw, takes back its channel charge
XMpu src en vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ src high when open, so MSw sees VGS below zero
XMcl store clamp zero vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off with VGS of -0.25 V against zero
XMzr zero rst vbl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ store and zero to VBL while rst is high
XCh store vss sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25 $ 1 pF halves the tracking lag of 2 pF, droop stays in fA
Cwstore store vss 10f $ wire load estimate

* IDLE LEVEL
* Between pulses the store is clamped to zero, not to VBL, and a slow loop moves zero until hold
* reads VBL, so an empty pixel does not show the read-back offset of the pair and its mirrors
* (several mV at fs and 60 C). rst puts zero back on VBL. While armed or holding, the amplifier
* compares VBL with itself and its output is cut off zero, so it stays balanced and restarts
* without a kick.
XMzt ztail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 50 nA, about 5 us with XCz
XMza zca vbl ztail vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 128 um2 standard-VT for low offset
XMzb zcb zin ztail vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMzca za vss zca vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate on vss holds both pair drains at one level
XMzcb zout vss zcb vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMzna za za vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMznb zout za vss vss sky130_fd_pr__nfet_01v8 w=8.16 l=16 nf=1 ad=2.37 as=2.37 pd=16.9 ps=16.9 $ 2% wider than XMzna, whose drain sits 0.2 V higher
XMzo zout clamp zero vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCz zero vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ 2 pF
XMzi hold idle zin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMzv vbl idleb zin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* IDLE = NOR(NOT CLAMP, RST)
XMcbp clampb clamp vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcbn clampb clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMn1p ir clampb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMn2p idle rst ir vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMn1n idle clampb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMn2n idle rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnbp idleb idle vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnbn idleb idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* EDGE DETECTOR
* A starved stage on a small MIM sets the arming pulse to about 60 ns. It is starved on both
* edges, so on a slow falling edge of hit the delayed copy rises only once hit is low, and the
* set gate cannot glitch and arm the stretcher.
XMe1p h1 hit vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMe1n h1 hit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMe2p h2s h1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two L 8 in series, about 1 uA
XMe2q h2 h1 h2s vddd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMe2n h2 h1 h2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starved on the falling edge too
XMe2m h2n h1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCe h2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF
XMe3p hdb h2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMe3n hdb h2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ALLOW = NOR(RST, PEAKDONE)
* Disarming waits about 60 ns after peakb falls, so the set of the peak latch is held until
* the latch has regenerated, and a latch on its balance point never disarms the stretcher.
XMd1p pd1 peakb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd1n pd1 peakb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd2p pd2 pd1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd2n pd2 pd1 pd2s vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two L 8 in series, starved on the falling edge only
XMd2m pd2s pd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCd pd2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF
XMd3p peakdone pd2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd3n peakdone pd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa1p al1 rst vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMa2p allow peakdone al1 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMa1n allow rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMa2n allow peakdone vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SETB = NAND(HIT, HDB, ALLOW, FREE)
XMs1p setb hit vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs2p setb hdb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs3p setb allow vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs4p setb free vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMs3p, free is low after an overload
XMs1n setb hit s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMs2n s1 hdb s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMs3n s2 allow s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMs4n s3 free vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMs3n

* ARM LATCH
* arm is set while setb is low and cleared while allow is low, both at full strength, and kept
* in between by a keeper of 50 nA or 5 nA on a 35 fF MIM. A keeper that weak cannot carry the
* node across in one step of the simulator, so the latch never lands on its balance point.
XMas arm setb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMaa1p allowb allow vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMaa1n allowb allow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMac arm allowb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCa arm vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF
XMai1p armb arm vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMai1n armb arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMah1 arm armb ah vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMah2 ah ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 50 nA
XMal1 arm armb al vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMal2 al nk vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=8 nf=1 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ 5 nA, a tenth of MKd

* OVERLOAD HOLD-OFF
* A charge far above full scale rails the CSA. When the CSA leaves its rail about 10 us later the
* shaper gives a second pulse, at ff_hot a second hit, and a reset between the two would let that
* hit arm the stretcher and hold it until the next reset. After an overload, arming therefore waits
* until hit has been low for about 6 us, and rst does not shorten the wait. The overload is seen as
* chg pinned near vdd with the store at its ceiling, which no pulse within full scale comes near.
XMvd sat pb chg vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same type as XMpb at a hundredth of its current density, so it passes 5 nA only with chg within about 0.15 V of vdd
XMvs sat nk vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=8 nf=1 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ 5 nA, a tenth of MKd
XMvi1p satb sat vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives one gate
XMvi1n satb sat vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMvs1 ovl satb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sets at full strength, as the arm latch
XMvc1 ovl quiet vc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears at full strength
XMvc2 vc h1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only while hit is low, so the set never meets the clear
XCv ovl vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF, as the arm latch
XMvi2p free ovl vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMvi2n free ovl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMvh1 ovl free vh vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMvh2 vh ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 50 nA keeper, as the arm latch
XMvl1 ovl free vl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMvl2 vl nk vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=8 nf=1 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ 5 nA keeper
Cwovl ovl vss 2f $ wire load estimate

* HOLD-OFF TIMER
* The timer is emptied only while an overload is latched, so an ordinary pulse never ramps it
* through its slow inverter.
XMwp wt ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 50 nA
XMwh wt hit wd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, empties 0.5 pF in nanoseconds
XMwo wd ovl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCw wt vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, 4 to 10 us to the threshold at 50 nA, more than twice the 1.7 us between the two hits of an overload at ff_hot
XMw1p wtb wt vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ L 4 limits the crowbar current of the slow ramp
XMw1n wtb wt vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMw2p quiet wtb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, squares the slow edge
XMw2n quiet wtb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SWITCH DRIVE
XMen1p enb arm vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMen1n enb arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMen2p en enb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMen2n en enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMen3p enx en vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMen3n enx en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMen4p en2 enx vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMen4n en2 enx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NON-OVERLAPPING SELECT
* trk = NOR(armb, idl), idl = NOR(en2, trk)
* idl waits for en2, so MSw is open before XM1 sees the read-back output, which sits near a
* rail while armed and would otherwise drive MD.
XMt1p t1 armb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMt2p trk idl t1 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMt1n trk armb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMt2n trk idl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi1p i1 en2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMi2p idl trk i1 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMi1n idl en2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi2n idl trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DECISION BLANKING
* chg may start below the decision level when armed, so the decision is ignored for about
* 110 ns. Disarming is immediate.
XMb1p ad1 arm vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb1n ad1 arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb2p ad2s ad1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb2q ad2 ad1 ad2s vddd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb2n ad2 ad1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCb ad2 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 75 fF
XMb3p ad3 ad2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb3n ad3 ad2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb4p armd ad3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb4n armd ad3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DECISION BUFFER
XMq1p decb dec vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMq1n decb dec vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMq2p decd decb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMq2n decd decb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PEAK LATCH
* spb = NAND(decd, armd) sets peakq and rst clears it, kept in between as the arm latch.
XMp1p spb decd vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp2p spb armd vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp1n spb decd sp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp2n sp1 armd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMps peakq spb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpc peakq rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCp peakq vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF
XMpi1p peakb peakq vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpi1n peakb peakq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMph1 peakq peakb ph vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMph2 ph ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 50 nA
XMpl1 peakq peakb pl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpl2 pl nk vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=8 nf=1 ad=0.61 as=0.61 pd=4.78 ps=4.78 $ 5 nA

* CLAMP = NOR(ARM, PEAKQ)
XMc1p c1 arm vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMc2p clamp peakq c1 vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMc1n clamp arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc2n clamp peakq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT
XMo1p peakbo peakq vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMo1n peakbo peakq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMo2p peak peakbo vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMo2n peak peakbo vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
Cwallow allow vss 2f $ wire load estimate
Cwsetb setb vss 2f $ wire load estimate
Cwspb spb vss 2f $ wire load estimate
.ends stretcher
