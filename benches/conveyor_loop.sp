* Jorpass conveyor loop gain in place, all four active conveyors
* =============================================================================
* conveyor_loop.sp : flipped-voltage-follower loop phase margin in place
* =============================================================================
* The filter's cells are placed at this deck's top level, so their pins can
* be probed. An AC test current i_t is injected into one conveyor input at a
* time, with every load of that net in place. The z output copies the current
* of the follower's shunt device, so G = +-i_z/i_t = T/(1 + T) and the loop
* gain is T = G/(1 - G). For the p conveyors G also holds the pole of the
* inverting mirror, which makes the figure pessimistic there. Below a few MHz
* the filter's own loops also return part of i_t to the node, so the phase is
* taken wrapped at the crossing rather than unwrapped from the sweep start.

.include supplies.inc
.include ../spice/jorpass_core.spice
.include ../spice/jorpass_nodesets.inc

vvss      vss  0    0
vsource   src  0    dc {vdd/2} ac 1
rsource   src  in   1k
itest_n1  0    n1   dc 0 ac 0
itest_p2  0    p2   dc 0 ac 0
itest_p3  0    p3   dc 0 ac 0
itest_p4  0    p4   dc 0 ac 0
.probe i(x1,13) i(x2,13) i(x3,13) i(x4,13)

.control
set dut = ""
.endc
.include trim_search.inc

.control
let cell = 1
while cell lt 5
  alter @vsource[acmag] = 0
  alter @itest_n1[acmag] = 0
  alter @itest_p2[acmag] = 0
  alter @itest_p3[acmag] = 0
  alter @itest_p4[acmag] = 0
  if cell = 1
    alter @itest_n1[acmag] = 1
  end
  if cell = 2
    alter @itest_p2[acmag] = 1
  end
  if cell = 3
    alter @itest_p3[acmag] = 1
  end
  if cell = 4
    alter @itest_p4[acmag] = 1
  end
  ac dec 50 1meg 1g
.include point_check.inc

  * n conveyor of cell 1 inverts, the p conveyors of cells 2 to 4 do not
  if const.cell = 1
    let follow = i(x1:z)
  end
  if const.cell = 2
    let follow = -i(x2:z)
  end
  if const.cell = 3
    let follow = -i(x3:z)
  end
  if const.cell = 4
    let follow = -i(x4:z)
  end
  setplot const
  let index = cell - 1
  let follow_$&index = ac1.follow
  destroy all
  let cell = cell + 1
end
let loop_count = 4
.endc
.include loop_margin.inc
.control
let n1_deg = margin[0]
let p2_deg = margin[1]
let p3_deg = margin[2]
let p4_deg = margin[3]
print n1_deg p2_deg p3_deg p4_deg
print phase_margin_deg
.endc
