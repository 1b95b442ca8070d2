.subckt buffer hold sh probe sel bus vdd vddd vss ib

* BIAS
XMb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA reference
XMs fol ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 20 uA, saturated with a 1.42 V bus at 1.7 V

* INPUT SELECT
XMph probeb probe vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMnh probeb probe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsh hold probeb gin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off with its gate at 0, below both sides
XMss sh probe gin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, drives a gate only
Cwgin gin vss 5f $ wire load estimate

* FOLLOWER
XMf vss gin fol fol sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ own well on its source, L 1 keeps VSG flat against VSD
Cwfol fol vss 10f $ wire load estimate

* BUS SWITCH
XMsp selb sel vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMsn selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtn fol sel bus vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few ns into 1 pF with XMtp
XMtp fol selb bus vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the bus near 1.4 V
.ends buffer
