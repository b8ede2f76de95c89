* ==============================================================================
* sensor_check.inc -- 1 MHz capacitance of the bench sensor's twin
* ==============================================================================
* ---- interface ---------------------------------------------------------------
* deck holds  Vchk    schk  0      dc 0 ac 1   the twin (in lib/channel.inc)
*             Xchk    schk  hvchk  sn_sensor
*             Vhvchk  hvchk 0      {hv}
* reads       i(vchk)    twin current (kept by the deck's .save)
*             rangeb     vector, from sensor.inc
* checks      N Cd + Cs = 294.8 pF (range A), or half that for the 2p4s array,
*             147.4 pF (range B); within 1%
* prints      csensor_pf
* no figure   beyond 1%: an error line instead
* runs        its own ac at 1 MHz, then destroys all plots
.control
* ---- measure -----------------------------------------------------------------
ac lin 1 1meg 1meg
let csens = abs(i(vchk))/(2*pi*1e6)
* ---- check -------------------------------------------------------------------
* range A: one device
let cexp  = 294.8e-12
* range B: 2p4s array
if rangeb = 1
  let cexp = 147.4e-12
end
let cerr  = abs(csens/cexp - 1)
if cerr > 0.01
  echo "Error: sensor capacitance $&csens F is more than 1% from $&cexp F"
else
  let csensor_pf = csens*1e12
  echo "csensor_pf = $&csensor_pf"
end
* free every plot
destroy all
.endc
