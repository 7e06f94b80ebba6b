* =============================================================================
* filter.inc : the filter in its testbench, fed through 1 kohm
* =============================================================================

.include supplies.inc
.include ../spice/jorpass.spice

rsource src  in   1k
xdut    vdd  0    in out vcm en trim0 trim1 trim2 trim3 jorpass
