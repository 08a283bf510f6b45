read static noise margin of one bitcell
* The loop is broken by forcing one storage node at a time from outside the cell, along
* the axes turned by 45 degrees (q - qb = vdd * u). Both half-cell curves are then single
* valued in u, and the side of the square between them at a given u is the difference
* of q between the two sweeps.

vdd vdd 0 {vdd}
xcell vdd vdd vdd vdd 0 bitcell

* force q from qb, then qb from q
vu u 0 0
eq forceq 0 vol='v(xcell.qb) + vdd*v(u)'
rq forceq xcell.q 1m
eqb forceqb 0 vol='v(xcell.q) - vdd*v(u)'
rqb forceqb xcell.qb 1e12

.save v(xcell.q) v(xcell.qb)

.control
dc vu -1 1 0.01
alter rq 1e12
alter rqb 1m
dc vu -1 1 0.01

* lobes
* The upper-left lobe lies at u < 0 and the lower-right one at u > 0. The signed maximum
* in each half leaves out the slivers beyond the stable points, whose sign is the other
* lobe's, and turns negative once a lobe closes.
let side = dc1.v(xcell.q) - v(xcell.q)
let side_flipped = -side
meas dc lobe_left max side from=-1 to=0
meas dc lobe_right max side_flipped from=0 to=1
let read_snm_mv = 1000 * lobe_left
if lobe_right < lobe_left
  let read_snm_mv = 1000 * lobe_right
end
echo read_snm_mv = $&read_snm_mv
.endc

.end
