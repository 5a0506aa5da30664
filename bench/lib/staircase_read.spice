* STAIRCASE READ
* The deck sets levels, stop and table first. Level k is read 1.65 us into its 1.7 us.
.control
set wr_singlescale
set wr_vecnames
save v(pd_src) v(outr) v(outs)
tran 2n $stop 0 100n
let level = 0
let vpd = vector($levels)
let cds = vector($levels)
while level < $levels
  let at = 2.2u + level*1.7u + 1.65u
  meas tran vpd_at find v(pd_src) at=$&at
  meas tran outr_at find v(outr) at=$&at
  meas tran outs_at find v(outs) at=$&at
  let vpd[level] = vpd_at
  let cds[level] = outr_at - outs_at
  let level = level + 1
end
set transient = $curplot

setplot new
let vpd = {$transient}.vpd
let cds = {$transient}.cds
wrdata $table vpd cds
.endc
