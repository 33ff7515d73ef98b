* V_BP's settling from rst_n release, for the bulk benches.
* The deck sets, in its .control part before including this file:
*   vbpnet   V_BP's net (set vbpnet = xdut.vbp)
*   trel     rst_n's release; tfin, the time of V_BP's final value
*   tquiet   V_BP must stay in its band from here to tfin
*   fail     0, or 1 when the deck has already failed
* It sets vfin (V_BP at tfin) and settle_us: from release to the last time,
* before tfin, that V_BP leaves the band of +-5 mV around vfin (0 when it
* never does); fail when a read-out found nothing, when V_BP is out of the
* band at release and never crosses into it, or when it leaves the band
* after tquiet. Included between two .control parts, as vbp_step.inc.
.control
let vfin = -1
let vrel = -1
meas tran vfin find v($vbpnet) at=$&tfin
meas tran vrel find v($vbpnet) at=$&trel
if (vfin lt 0) or (vrel lt 0)
  echo "ERROR: $vbpnet at release or at its final time: not read"
  let fail = 1
end
let vhi = vfin + 5m
let vlo = vfin - 5m
* the last crossings of the band's edges between release and tfin (V_BP may
* never cross one of them: thi and tlo may find nothing)
let thi = -1
let tlo = -1
meas tran thi when v($vbpnet)=$&vhi cross=last from=$&trel to=$&tfin
meas tran tlo when v($vbpnet)=$&vlo cross=last from=$&trel to=$&tfin
let tlast = trel
if thi gt tlast
  let tlast = thi
end
if tlo gt tlast
  let tlast = tlo
end
if (tlast eq trel) and (abs(vrel - vfin) gt 5m)
  echo "ERROR: $vbpnet is out of its final band at release and never crosses into it"
  let fail = 1
end
let settle_us = (tlast - trel) * 1e6
if tlast gt tquiet
  echo "ERROR: $vbpnet still moving after $&tquiet s"
  let fail = 1
end
.endc
