* IDEAL ELEMENTS AMONG DEVICES
* Vnot a comment that names a source
.subckt mixed in out vdd vss
Vmeter in inner 0 $ meter
xm1 out inner vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Bdrive out vss
+ i=v(in)*1u
e1 out vss in vss 10
C1 out vss 10f
Sreset out vss rst vss sw
Aclock clk dclk
+ Iin not a device
.ends mixed
