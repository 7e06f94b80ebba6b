* Jorpass output noise from 100 kHz to 1 MHz, trimmed
* =============================================================================
* noise.sp : output noise 100 kHz to 1 MHz, buffer included, trimmed
* =============================================================================
* The integrated contribution of every noise source is written to
* noise_sources.txt, which noise_groups.py sums by z node and by kind.

.include filter.inc
vsource src 0 dc {vdd/2} ac 1

.include trim_search.inc

.control
* One point a summary keeps the whole spectrum in noise1 for wrdata. With a
* larger count ngspice keeps only every so many points there, while the
* integrated figures in noise2 do not change.
noise v(out) vsource dec 50 100k 1meg 1

* The check's own vectors go into the spectrum plot, so that noise2 holds
* only the noise sources that are written out below.
setplot noise1
.include point_check.inc
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
let out_uvrms = 1e6 * onoise_total
print out_uvrms
print all > noise_sources.txt
.endc
