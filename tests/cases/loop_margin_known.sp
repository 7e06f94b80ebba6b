* Loop margin measurement on known loop gains
* =============================================================================
* loop_margin_known.sp : known phase margins for loop_margin.inc
* =============================================================================
* Both loops are T(s) = K/(s (1 + s/p2) (1 + s/p3)) on the benches' sweep of
* 50 points a decade from 1 MHz to 1 GHz, handed over as G = T/(1 + T). K puts
* unity gain at 7 MHz, so the margin is 90 - atan(wc/p2) - atan(wc/p3)
* degrees: 60 for loop n (p2 = sqrt(3) wc) and 45 for loop p (p2 = wc).

* ngspice -b exits with 1 when no analysis is run, so a dummy op is run
vdummy dummy 0 1
rdummy dummy 0 1k

.control
set num_threads=1
op
let wc    = 2 * pi * 7e6
let n_p2  = sqrt(3) * wc
let n_p3  = 1e6 * wc
let p_p2  = 1 * wc
let p_p3  = 1e6 * wc
let n_k   = wc * sqrt(1 + (wc / n_p2)^2) * sqrt(1 + (wc / n_p3)^2)
let p_k   = wc * sqrt(1 + (wc / p_p2)^2) * sqrt(1 + (wc / p_p3)^2)

let freq  = 1e6 * 10^(vector(151) / 50)
let s     = j(2 * pi * freq)
let n_t   = n_k / (s * (1 + s / n_p2) * (1 + s / n_p3))
let p_t   = p_k / (s * (1 + s / p_p2) * (1 + s / p_p3))
let follow_0   = n_t / (1 + n_t)
let follow_1   = p_t / (1 + p_t)
let loop_count = 2
.endc
.include ../../benches/loop_margin.inc
.control
let n_deg = margin[0]
let p_deg = margin[1]
print n_deg p_deg
print phase_margin_deg
.endc
.end
