.subckt csa in out pz por vdd vss ib

* INPUT AND FOLD
XM1a fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=2 ad=0.44 as=0.87 pd=4.16 ps=8.32 $ 4 x 13.6 uA at 2.3 uA/sq, gm/ID near 8 in the lvt L 0.5 table, so gm1 is 0.45 mS; each is the stage-1 input device
XM1b fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=2 ad=0.44 as=0.87 pd=4.16 ps=8.32
XM1c fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=2 ad=0.44 as=0.87 pd=4.16 ps=8.32
XM1d fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=2 ad=0.44 as=0.87 pd=4.16 ps=8.32
XMn1 fold ndf vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=2.9 as=3.48 pd=21.16 ps=27.74 $ 61 uA at 6 uA/sq, gm/ID near 9 in the nfet L 4 table; 160 um2 for its 1/f
XMc1 out vcn fold vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ fold cascode, 10 uA, low VGS

* OUTPUT LOAD
XMp1 pc vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA load, long for 1/f
XMp2 out vcp pc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load cascode

* FEEDBACK
XCf in out sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ unit cap, 20 fF
XMf in g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68 $ W/L 0.07 at 6.25 times the area of a 0.42 x 6 unit, against the spread of Mf and the Mz
XMs gset gset vrep out sky130_fd_pr__pfet_01v8 w=100 l=0.25 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ wide and short, so its VSG at 2 nA is 140 to 180 mV under Mf's at 5 pA
XMis gset nw vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ about 2 nA into Ms; W 0.42 at L 20 is a broken ss bin

* COMMON GATE BUFFER
* The Mz gates hold about 1600 um2 on the CSA output, which Ms alone would let the gate follow
* for 100 us after a photon. A unity-gain OTA copies the Ms level onto the gate, and its load is
* its compensation. It brings the gate back within a few us (pz bench at tt, schematic).
* XMpor still wins because the OTA sources at most its 1 uA tail.
XMgt gtail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1 uA tail, copy of the reference
XMga gmir gset gtail gtail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for the tail headroom at ss_cold, 16 um2 against offset
XMgb g g gtail gtail sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMgc gmir gmir vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long against the drain swing of the output side
XMgd g gmir vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpor g rel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ power-on: common gate low, Mf fully on, released by the ramp on rel

* RELEASE OF THE COMMON GATE
* After por the gate of the pull-down ramps down at a few mV/us, so its current, and with it the
* current of Mf, falls slowly through weak inversion and Mf keeps removing its own channel charge
* from the input. A fast release leaves that charge on Cf and strands the CSA at 0 pA.
XMrc por por rel vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ charges rel to a VT below por
XMrs rel nw vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ about 2 nA, as MIs
XCrel rel vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ 0.35 pF

* POLE-ZERO REPLICA
XMz0 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz1 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz2 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz3 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz4 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz5 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz6 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz7 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz8 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz9 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz10 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz11 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz12 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz13 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz14 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz15 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz16 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz17 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz18 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz19 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz20 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz21 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz22 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz23 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz24 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz25 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz26 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz27 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz28 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz29 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz30 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz31 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz32 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz33 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz34 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz35 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz36 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz37 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz38 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz39 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz40 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz41 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz42 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz43 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz44 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz45 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz46 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz47 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz48 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz49 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz50 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz51 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz52 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz53 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz54 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz55 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz56 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz57 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz58 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz59 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz60 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz61 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz62 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz63 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz64 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz65 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz66 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz67 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz68 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz69 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz70 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz71 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz72 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz73 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz74 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz75 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz76 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz77 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz78 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz79 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz80 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz81 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz82 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz83 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz84 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz85 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz86 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz87 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz88 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz89 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz90 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz91 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz92 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz93 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz94 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz95 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz96 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz97 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz98 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68
XMz99 pz g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68

* CPZ ARRAY
XCpz0 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz1 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz2 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz3 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz4 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz5 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz6 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz7 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz8 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz9 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz10 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz11 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz12 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz13 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz14 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz15 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz16 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz17 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz18 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz19 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz20 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz21 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz22 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz23 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz24 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz25 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz26 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz27 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz28 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz29 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz30 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz31 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz32 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz33 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz34 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz35 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz36 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz37 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz38 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz39 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz40 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz41 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz42 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz43 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz44 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz45 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz46 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz47 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz48 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz49 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz50 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz51 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz52 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz53 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz54 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz55 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz56 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz57 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz58 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz59 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz60 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz61 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz62 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz63 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz64 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz65 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz66 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz67 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz68 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz69 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz70 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz71 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz72 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz73 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz74 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz75 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz76 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz77 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz78 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz79 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz80 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz81 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz82 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz83 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz84 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz85 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz86 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz87 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz88 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz89 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz90 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz91 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz92 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz93 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz94 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz95 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz96 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz97 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz98 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCpz99 pz out sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* REPLICA OF THE INPUT LEVEL
XMr vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ M1 current density at 2 uA
XCr vrep vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ takes the displacement current of the common gate

* BIAS
XMpd ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1 uA reference from bias
XMpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp3 nd ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp4 vcn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp5 nw ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnr vrep nd vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 ad=0.46 as=0.46 pd=3.78 ps=3.78
XMnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18 $ 1/50 of Mn1
XMnb vbp nd vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18
XMcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fold cascode gate
XMnw nw nw vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=6.96 pd=42.32 ps=55.48 $ weak inversion reference, 1/1400 of it in MIs
XMcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ load cascode gate
XCcn vcn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 2 pF, quiets the cascode gates
XCcp vcp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMcpn vcp nd vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.23 as=0.23 pd=2.18 ps=2.18

* GATE FILTERS OF THE FOLD AND LOAD SOURCES
* The mirrors multiply the reference's noise by 50 and 10, so their gates sit behind a long
* low-VT transistor with its gate on the cascode bias and a 5 pF MIM capacitor.
* por bypasses the filters while the bias settles.
XMfn ndf vcn nd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gate about 0.3 V up on vcn, so it conducts at every corner
XMbn ndf por nd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bypass under por
XCfn ndf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, MIM because a MOS gate leaks more than the filter passes
XMfp vbpf vcn vbp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the same on the load gate
XMbp vbpf por vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bypass under por
XCfp vbpf vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF to vdd

* WIRE LOADS
Cwin in vss 5f $ wire load estimate
Cwout out vss 10f $ wire load estimate
Cwg g vss 5f $ wire load estimate
Cwgset gset vss 2f $ wire load estimate
.ends csa
