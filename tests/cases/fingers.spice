* small extracted-style netlist for tests/test_merge_fingers.py (written for the test)
.subckt cell D G S B VSS
X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=0.15
X1 S G D B sky130_fd_pr__nfet_01v8 ad=1 pd=6 as=0.5 ps=3 w=2 l=0.15
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=100 ps=400 w=2 l=0.15
X3 D G S B sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=0.3
X4 D VSS sky130_fd_pr__res_high_po_0p35 l=2
Cw0 D G 1e-16
Cw1 G D 2e-16
Cw2 S VSS 3.5f
.ends
