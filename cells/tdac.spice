.subckt tdac trim0 trim1 trim2 trim3 itrim vdd vddd vss ib
* The cell sinks (code - 8) LSB from itrim, so code 8 is mid-scale and a higher code
* raises the threshold. One LSB is 33 nA, about 2 mV at the comparator input.

* REFERENCE
XMR0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=30 $ 30 units take the 1 uA reference, one LSB each
XMR1 nr ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XMR2 nr nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ four LSB into four NMOS units

* MID-SCALE SOURCE
XMP0 itrim ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ separate units, L 12 for 2% matching
XMP1 itrim ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 itrim ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 itrim ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 itrim ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP5 itrim ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP6 itrim ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP7 itrim ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPHa half ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=12 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two double units in series, one LSB, lower the untrimmed trip point at code 8 toward 150 e-
XMPHb itrim ib half vdd sky130_fd_pr__pfet_01v8 w=2 l=12 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BINARY SINKS
XMN0_0 d0 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ separate units, L 16 for matching
XMS0 itrim trim0 d0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch from the vddd-level bit
XMN1_0 d1 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1_1 d1 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1 itrim trim1 d1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2_0 d2 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2_1 d2 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2_2 d2 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2_3 d2 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 itrim trim2 d2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3_0 d3 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3_1 d3 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3_2 d3 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3_3 d3 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3_4 d3 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3_5 d3 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3_6 d3 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3_7 d3 nr vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 itrim trim3 d3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tdac
