* hand-written C-only netlist for the net capacitance check (tests/test_extract.py)
.subckt netcaps VGND VPWR A Y
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 m# Y VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
C0 A Y 0.1f
C1 A VGND 0.5f
C2 Y VGND 0.3f
C3 m# Y 0.05f
C4 m# VGND 0.2f
C5 A VPWR 0
.ends
