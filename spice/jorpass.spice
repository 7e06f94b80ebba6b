* =============================================================================
* jorpass.spice : fourth-order Butterworth high-pass CDTA filter
* =============================================================================
* Hand-written. The cells and capacitors are in jorpass_core.spice, so that a
* testbench can also place them at its own top level and probe their pins.
* jorpass_nodesets.inc holds the operating point's start values, without
* which Newton fails on the whole filter (design notes 7.25).

.subckt jorpass vdd vss in out vcm en trim0 trim1 trim2 trim3
.include jorpass_core.spice
.include jorpass_nodesets.inc
.ends jorpass
