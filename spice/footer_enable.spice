.subckt footer_enable awake_late rden VSS VDD fen
* devices with junction areas, since the kit OR's inner node swung 3 V below VSS on a VDD return
* minimum nor, since only the output stage drives the footer gate
xnor_rden inner rden VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* awake_late toggles in a brownout, so it sits next to the output and the inner node stays at VDD
xnor_awake fen_b awake_late inner VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_awake_n fen_b awake_late VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor_rden_n fen_b rden VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives the footer's 940 um gate with the output devices of the kit or2_2 it replaces, so the read settling holds
xdrive_p fen fen_b VDD VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_n fen fen_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.3
+ ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends
