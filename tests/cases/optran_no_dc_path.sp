* optran_no_dc_path.sp : a node with no DC path, so no DC solution exists
i1    0    float  1u
c1    float 0     1p
r1    float2 0    1k
i2    0    float2 1m
.control
op
let figure = v(float2)
let charge = v(float)
print figure charge
.endc
.end
