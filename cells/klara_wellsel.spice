* KLARA dynamic well selector

.subckt klara_wellsel in out well
* well to in while in is the higher terminal
xto_in well out in well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
+ ad=2.4 as=2.4 pd=9.2 ps=9.2
* well to out while out is the higher terminal
xto_out well in out well sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
+ ad=2.4 as=2.4 pd=9.2 ps=9.2
.ends klara_wellsel
