* =============================================================================
* op_check.inc : operating point check before a transient
* =============================================================================
* For benches whose figure comes from a transient, whose own operating point
* cannot be read back once the waveform has moved on, and for the trim bench
* at its run's temperature before it moves to 27 C. The op here solves the
* same circuit at the same code and temperature.

.control
op
.include point_check.inc
destroy all
.endc
