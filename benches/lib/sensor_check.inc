* sensor_check.inc -- the 1 MHz capacitance of a twin of the bench sensor, checked
* against N Cd + Cs (294.8 pF, range A) or half that for the 2p4s array (147.4 pF, range B),
* within 1%. The deck holds the twin:  Vchk schk 0 dc 0 ac 1  and  Xchk schk hvchk sn_sensor
* with  Vhvchk hvchk 0 {hv};  sensor.inc gives the vector rangeb.  Prints csensor_pf; prints an error line and no figure beyond 1%.
.control
ac lin 1 1meg 1meg
let csens = abs(i(vchk))/(2*pi*1e6)
let cexp = 294.8e-12
if rangeb = 1
  let cexp = 147.4e-12
end
let cerr = abs(csens/cexp - 1)
if cerr > 0.01
  echo "Error: sensor capacitance $&csens F is more than 1% from $&cexp F"
else
  let csensor_pf = csens*1e12
  echo "csensor_pf = $&csensor_pf"
end
destroy all
.endc
