* three fingers of one leg and one lone device, written as Magic writes them
.subckt drvout a g b vdd vss pad
X0 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=2.0 as=0.4 ps=1.5 w=2.0 l=0.15
X1 b g a vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=1.0 as=0.6 ps=2.5 w=2.0 l=0.15
X2 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=2.0 as=0.4 ps=1.5 w=2.0 l=0.15
X3 b g vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.2 as=0.2 ps=1.2 w=0.42 l=0.15
X4 a pad vss sky130_fd_pr__res_high_po_0p35 l=1.305
C0 a vss 1e-15
.ends drvout
