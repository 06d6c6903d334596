.subckt enable_gate col_en ready VSS VDD col_on
* devices with junction areas, since the kit AND's stack node passed 2.1 V at the first time steps
* ready sits next to VSS and stays high while programming, so the stack node never floats in a pulse
* series nmos wider than the pmos, to balance the stacked pull-down against the single pull-up
xnand_col_en col_on_b col_en stack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xnand_ready stack ready VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xnand_col_en_p col_on_b col_en VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnand_ready_p col_on_b ready VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drives only the level shifter's gated mirror
xdrive_p col_on col_on_b VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_n col_on col_on_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends
