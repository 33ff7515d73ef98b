* V_BP over the decisions (design review DR7), for every deck that runs decisions.
* The deck sets, in its .control part before including this file:
*   tv1, tv2     the times of the first and the last decision's reading
*   vbpnet       V_BP's net (set vbpnet = xdut.vbp)
*   fail         0, or 1 when the deck has already failed
*   vbp_gate     1: a step over 5 mV also sets fail, for figures that rest
*                on a settled V_BP; 0: a row of the configuration judges
*                vbp_step_mv
* It prints vbp_first_v, vbp_last_v and vbp_step_mv, and sets fail when a
* read-out found nothing. Include it between two .control parts
* (.endc, .include, .control): ngspice 45 runs the .control parts of a deck
* in order with their vectors shared, and expands .include inside a .control
* part too, but `source` of a file replaces the loaded circuit.
.control
let vbp1 = -1
let vbp2 = -1
meas tran vbp1 find v($vbpnet) at=$&tv1
meas tran vbp2 find v($vbpnet) at=$&tv2
let vbp_step_mv = abs(vbp2 - vbp1) * 1000
echo "vbp_first_v = $&vbp1"
echo "vbp_last_v = $&vbp2"
echo "vbp_step_mv = $&vbp_step_mv"
if (vbp1 lt 0) or (vbp2 lt 0)
  echo "ERROR: V_BP at the first or the last decision: not read"
  let fail = 1
end
if (vbp_gate gt 0) and (vbp_step_mv gt 5)
  echo "ERROR: V_BP moved $&vbp_step_mv mV over the decisions (limit 5): not settled"
  let fail = 1
end
.endc
