* Trim search on a known trim law
* =============================================================================
* trim_search_known.sp : known pick and run temperature for trim_search.inc
* =============================================================================
* A first-order high-pass whose corner rises 2 kHz a code from 88.5 kHz.
* Against the gain at 1 MHz its -3 dB point lies 1% below the corner, so
* codes 6 and 7 measure 99.50 and 101.45 kHz and the search picks 7, the
* nearer to 101 kHz. The testbench runs at 85 C. The leakage node's only DC
* path opens above 100 C, so a lower limit leaves the op at the run
* temperature without a DC solution while the searches at 27 C still have one.

.temp 85

* ---------------------------------------------------------------------------
* Trim law
* ---------------------------------------------------------------------------
.param code   = 8
.param corner = {88.5e3 + 2e3*code}

vin   in   0    dc 0 ac 1
chp   in   out  1n
rhp   out  0    {1/(2*3.14159265*1n*corner)}

* ---------------------------------------------------------------------------
* Temperature monitor
* ---------------------------------------------------------------------------
btemp tmon 0    v = temper
rtemp tmon 0    1meg

* ---------------------------------------------------------------------------
* Leakage node
* ---------------------------------------------------------------------------
ileak 0    leak 1u
bleak leak 0    i = temper < 100 ? v(leak) * 1e-5 : 0

.control
set dut = ""
.endc
.include ../../benches/trim_search.inc
.control
print run_temp
.endc
.end
