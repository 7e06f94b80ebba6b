* Settling times of known PWL probes
* =============================================================================
* settle_known.sp : known settling times for settle_time.inc
* =============================================================================
* The window runs from 10 us to 70 us. Probe a enters its 5% band at
* 14.9 us (4.9 us). Probe b settles at 12 us, leaves the band from 30 to
* 32 us and comes back at 31.75 us (21.75 us). The difference c - ref enters
* 60 mV at 18 us (8 us). Probe d is in its band all the window (0 us).

va   a    0   pwl(0 0 10u 0 14u 0.5 15u 1 70u 1)
vb   b    0   pwl(0 0 12u 1 30u 1 31u 1.2 32u 1 70u 1)
vc   c    0   pwl(0 0 10u 1.2 20u 0.9 70u 0.9)
vref ref  0   0.9
vd   d    0   pwl(0 0 5u 2 70u 2)
ra   a    0   1k
rb   b    0   1k
rc   c    0   1k
rref ref  0   1k
rd   d    0   1k

.control
set num_threads=1
tran 10n 70u
set settle_probes = ( v(a) v(b) v(c)-v(ref) v(d) )
let settle_typical = vector(4)
let settle_typical[0] = 1
let settle_typical[1] = 1
let settle_typical[2] = 0
let settle_typical[3] = 2
let settle_from = 10u
.endc
.include ../../benches/settle_time.inc
.control
if settle_time ge 0
  let settle_us = settle_time * 1e6
  echo "settle_us = $&settle_us"
end
.endc
.end
