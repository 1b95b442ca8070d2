* CSA CORE: the feedback and pole-zero devices that are drawn as one matched layout.
* in    CSA input, Mf drain, Cf top plate
* out   CSA output, sources and n-well of the pfets, Cf and Cpz bottom plates
* pz    pole-zero node, Mz drains, Cpz top plates
* g     common gate of Mf and the Mz, driven by the gate buffer of csa_amp
* gset  drain and gate of Ms, the level that the gate buffer copies onto g
* vrep  input-level replica, Ms source
* tp    test capacitor's bottom plate, driven by testinj
* vss   substrate tap
.subckt csa_core in out pz g gset vrep tp vss

* FEEDBACK
XCf in out sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ unit cap, 20 fF
XMf in g out out sky130_fd_pr__pfet_01v8 w=1.05 l=15 ad=0.30 as=0.30 pd=2.68 ps=2.68 $ W/L 0.07 at 6.25 times the area of a 0.42 x 6 unit, against the spread of Mf and the Mz
XCt in tp sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07 $ test capacitor, 2.98 fF from the area and perimeter terms; 150 e- at 8.0 mV
XMs gset gset vrep out sky130_fd_pr__pfet_01v8 w=100 l=0.25 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5 $ wide and short, so its VSG at 2 nA is 140 to 180 mV under Mf's at 5 pA

* POLE-ZERO REPLICA
* 100 units of Mf, each its own instance so that each has its own mismatch draw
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
* 100 units of Cf, top plate on pz and bottom plate on the driven output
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
.ends csa_core
