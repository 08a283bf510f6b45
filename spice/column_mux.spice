.subckt column_mux bl blb wsel rsel_b wbl wblb rbl rblb vdd vss
* write leg, wide so the driver reaches the cell flip point at sf
xwl bl wsel wbl vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* write leg, wide so the driver reaches the cell flip point at sf
xwr blb wsel wblb vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* read leg, pmos passes a small split near vdd; wider lags the read line
* less, but past 1.26 the extra drain load cancels the gain
xrl bl rsel_b rbl vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
* read leg, as above
xrr blb rsel_b rblb vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
.ends
