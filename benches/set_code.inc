* =============================================================================
* set_code.inc : trim pins to code_set, analysis temperature to meas_temp
* =============================================================================
* Commands for inside a control block. The trim sources are altered in place
* and the netlist is never reset, so it is not read again and keeps its
* mismatch draw and every earlier alter.

if code_set lt 0 or code_set gt 15 or code_set ne floor(code_set)
  echo "trim code $&code_set is not one of 0 to 15"
  quit 1
end

let trim_high = @vdd[dc]
let trim_bit0 = trim_high * (code_set - 2 * floor(code_set / 2))
let trim_bit1 = trim_high * (floor(code_set / 2) - 2 * floor(code_set / 4))
let trim_bit2 = trim_high * (floor(code_set / 4) - 2 * floor(code_set / 8))
let trim_bit3 = trim_high * floor(code_set / 8)
alter @vtrim0[dc] = $&trim_bit0
alter @vtrim1[dc] = $&trim_bit1
alter @vtrim2[dc] = $&trim_bit2
alter @vtrim3[dc] = $&trim_bit3
option temp=$&meas_temp
