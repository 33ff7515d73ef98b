* The replica's amplitude, for the bulk and mc benches.
* The deck sets, in its .control part before including this file:
*   oscp, oscn   the replica's output nets (set oscp = xdut.osc_p)
*   ta0, ta1     the window
*   fail         0, or 1 when the deck has already failed
* It sets amp_mv, the differential peak amplitude (max - min)/2 of
* oscp - oscn over the window, and mid_mv, the middle of that swing; fail
* when a read-out found nothing. Included between two .control parts, as
* vbp_step.inc.
.control
let od = v($oscp) - v($oscn)
let omax = -9
let omin = 9
meas tran omax max od from=$&ta0 to=$&ta1
meas tran omin min od from=$&ta0 to=$&ta1
if (omax lt -8) or (omin gt 8)
  echo "ERROR: the amplitude of $oscp - $oscn: not read"
  let fail = 1
end
let amp_mv = 1000 * (omax - omin) / 2
let mid_mv = 1000 * (omax + omin) / 2
.endc
