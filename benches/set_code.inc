* =============================================================================
* set_code.inc : trim pins to code_set, analysis temperature to meas_temp
* =============================================================================
* Commands for inside a control block. reset brings back the deck's .temp, so
* the analysis temperature is set again after it.
alterparam code = $&code_set
reset
option temp=$&meas_temp
