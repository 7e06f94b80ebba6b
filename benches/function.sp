* Jorpass 500 kHz carrier with a 10 kHz interferer
* =============================================================================
* function.sp : 500 kHz carrier passed, 10 kHz interferer stripped, trimmed
* =============================================================================
* The carrier gives 100 mVpp at the output and the interferer is 1 Vpp at the
* source. Both are read by ngspice's fourier on the last 10 kHz period, where
* the carrier is the 50th harmonic, at the filter pin in and at out. The
* step is at most 40 ns, 50 a carrier period: at tt the carrier gain read
* 0.2582 dB and the rejection 80.934 dB, against 0.2584 and 80.936 with 20 ns
* (design notes 7.28).

.include filter.inc
vsource  src   tone 0 ac 1 sin(0 52m 500k)
vinterf  tone  0    dc {vdd/2} sin({vdd/2} 0.5 10k)

.include trim_search.inc
.include op_check.inc

.control
set fourgridsize = 5000
set nfreqs = 51
tran 20n 130u 0 40n
fourier 10k v(in) v(out)
let carrier_gain_db          = 20 * log10(fourier12[1][50] / fourier11[1][50])
let interferer_gain_db       = 20 * log10(fourier12[1][1] / fourier11[1][1])
let interferer_rejection_db  = carrier_gain_db - interferer_gain_db
let carrier_out_mvpp         = 2000 * fourier12[1][50]
print carrier_out_mvpp interferer_gain_db
print carrier_gain_db interferer_rejection_db
.endc
