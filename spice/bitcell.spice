.subckt bitcell bl blb wl vdd vss
* pass gate long, sigma vt near 25 mv and a cell ratio near 4 for read stability
xpgl bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pass gate long, sigma vt near 25 mv and a cell ratio near 4 for read stability
xpgr blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull-down twice the pass gate width at half its length, sigma vt near 24 mv
xpdl q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* pull-down twice the pass gate width at half its length, sigma vt near 24 mv
xpdr qb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* pull-up long and weak, so the pass gate wins a write at nmos slow, pmos fast, cold
xpul q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pull-up long and weak, so the pass gate wins a write at nmos slow, pmos fast, cold
xpur qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
