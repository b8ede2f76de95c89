* ==============================================================================
* hyst.inc -- discriminator hysteresis from a slow triangle
* ==============================================================================
* ---- interface ---------------------------------------------------------------
* reads      v(dcopy)        the discriminator's dout, copied at the bench
*            i(vramp)        the triangle's current out of isum (A)
*            vddc            vector (.csparam), the supply: dout's mid level
*            hy_ta hy_tb     vectors: the triangle's start and end (s)
*            ipe_ua          vector: the 1-PE peak (lib/ipe.inc)
* measures   t_on   first rise of dout through vdd/2 in [hy_ta, hy_tb]
*            t_off  first fall after t_on, inside the window
*            ion, ioff: i(vramp) at t_on and t_off
* prints     ion_ua ioff_ua, hyst_pe = (ion - ioff) / ipe
* no figure  a missing input, no rise, no fall after it, or ipe <= 0
.control
unlet hy_m_ton hy_m_toff hy_m_ion hy_m_ioff hy_dv hy_ion_ua hy_ioff_ua hyst_pe
set hy_go = 1
set hy_h1 = "$?&hy_ta"
set hy_h2 = "$?&hy_tb"
set hy_h3 = "$?&ipe_ua"
set hy_h4 = "$?&vddc"
if ($hy_h1 = 0) | ($hy_h2 = 0) | ($hy_h3 = 0) | ($hy_h4 = 0)
  echo "hyst.inc: hy_ta, hy_tb, ipe_ua or vddc missing; no hyst_pe"
  set hy_go = 0
end
if $hy_go = 1
  if ipe_ua <= 0
    echo "hyst.inc: ipe_ua is not positive; no hyst_pe"
    set hy_go = 0
  end
end
if $hy_go = 1
  let hy_dv = v(dcopy) - vddc/2
  meas tran hy_m_ton when hy_dv=0 rise=1 from=hy_ta to=hy_tb
  set hy_h5 = "$?&hy_m_ton"
  if $hy_h5 = 0
    echo "hyst.inc: dout did not rise on the triangle; no hyst_pe"
    set hy_go = 0
  end
end
if $hy_go = 1
  meas tran hy_m_toff when hy_dv=0 fall=1 from=hy_m_ton to=hy_tb
  set hy_h6 = "$?&hy_m_toff"
  if $hy_h6 = 0
    echo "hyst.inc: dout did not fall after its rise; no hyst_pe"
    set hy_go = 0
  end
end
if $hy_go = 1
  meas tran hy_m_ion find i(vramp) at=hy_m_ton
  meas tran hy_m_ioff find i(vramp) at=hy_m_toff
  set hy_h7 = "$?&hy_m_ion"
  set hy_h8 = "$?&hy_m_ioff"
  if ($hy_h7 = 1) & ($hy_h8 = 1)
    let hy_ion_ua = hy_m_ion*1e6
    let hy_ioff_ua = hy_m_ioff*1e6
    let hyst_pe = (hy_ion_ua - hy_ioff_ua)/ipe_ua
    echo "ion_ua = $&hy_ion_ua"
    echo "ioff_ua = $&hy_ioff_ua"
    echo "hyst_pe = $&hyst_pe"
  else
    echo "hyst.inc: the triangle's current could not be read; no hyst_pe"
  end
end
unset hy_go hy_h1 hy_h2 hy_h3 hy_h4 hy_h5 hy_h6 hy_h7 hy_h8
.endc
