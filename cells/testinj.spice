.subckt testinj test_in test_en tp vddd vss

* ENABLE PAIR
* en and enb come from one inverter chain and run side by side to the switches, so their edges
* couple into the plate with opposite signs.
XMi1p enb test_en vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMi1n enb test_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi2p en enb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMi2n en enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PLATE SWITCHES
* The plate is on test_in while test_en is high and on vss while it is low. No switch touches
* the CSA input.
XMtn tp en test_in vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ a few kOhm, the plate settles in ns
XMtp tp enb test_in vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ carries a tester step above the NMOS range
XMg tp enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ plate ground while idle
Cwtp tp vss 3f $ wire load estimate to the core
Cwen en vss 2f $ wire load estimate
Cwenb enb vss 2f $ wire load estimate
.ends testinj
