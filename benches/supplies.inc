* =============================================================================
* supplies.inc : supplies, references, trim pins and load of a testbench
* =============================================================================

* ---------------------------------------------------------------------------
* Trim code
* ---------------------------------------------------------------------------
.param code     = 8
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8)}

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
vdd    vdd    0   {vdd}
vcm    vcm    0   {vdd/2}
ven    en_s   0   {vdd}
rten   en_s   en  1k
vtrim0 trim0  0   {bit0*vdd}
vtrim1 trim1  0   {bit1*vdd}
vtrim2 trim2  0   {bit2*vdd}
vtrim3 trim3  0   {bit3*vdd}

* ---------------------------------------------------------------------------
* Load
* ---------------------------------------------------------------------------
cload   out  0    1p
rload   out  0    100k
