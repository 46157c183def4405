* four fingers of one device, drain and source alternating, and a wire
.subckt pair D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=1.16 ps=9.16 w=4 l=0.15
X1 S G D B sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.15
X2 D G S B sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.15
X3 S G D B sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=1.16 ps=9.16 w=4 l=0.15
X4 D G S B sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X5 D S sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 D S 1.5e-15
Cw1 G B 2.5e-15
.ends pair
