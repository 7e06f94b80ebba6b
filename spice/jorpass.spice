* =============================================================================
* jorpass.spice : fourth-order Butterworth high-pass CDTA filter
* =============================================================================
* Hand-written. The cells and capacitors are in jorpass_core.spice, so that a
* testbench can also place them at its own top level and probe their pins.

.subckt jorpass vdd vss in out vcm en trim0 trim1 trim2 trim3
.include jorpass_core.spice
.ends jorpass
