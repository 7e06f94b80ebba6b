* Jorpass response in to out at the trimmed code, for the model comparison
* =============================================================================
* model_filter.sp : whole-filter gain at 50 kHz and over the passband
* =============================================================================
* The code is picked at 27 C by trim_search.inc, then the response is taken
* at the run's temperature at 50 kHz and on 50 points a decade from 100 kHz
* to 1 MHz, each from its own checked operating point.

.include filter.inc
vsource src 0 dc {vdd/2} ac 1

.include trim_search.inc

.control
set wr_singlescale
set wr_vecnames

ac lin 1 50k 50k
.include point_check.inc
let gain_db = db(v(out)/v(in))
wrdata model_filter_50k.txt gain_db
destroy all

ac dec 50 100k 1meg
.include point_check.inc
let gain_db = db(v(out)/v(in))
wrdata model_filter_band.txt gain_db
destroy all

let model_code = const.pick
print model_code
.endc
