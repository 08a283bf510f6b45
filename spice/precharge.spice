.subckt precharge bl blb pre_b vdd
* restores 20 fF from 0 V in 0.6 ns at ss, leaving room for a slow pre_b edge
xpbl bl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
* restores 20 fF from 0 V in 0.6 ns at ss, leaving room for a slow pre_b edge
xpblb blb pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68
* equaliser, minimum width to keep the pre_b load down
xpeq bl pre_b blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
