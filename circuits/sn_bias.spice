* ==============================================================================
* sn_bias -- wide-swing cascoded mirror gates for every block
* ==============================================================================
.subckt sn_bias iref vbn vbnc vbp vbpc vdd vss
* ---- units and budget --------------------------------------------------------
* the bench pushes 10 uA into iref; the blocks copy two units of it:
*   NMOS unit  w=2u l=1u  gate vbn, cascode w=2u l=1u at vbnc  10 uA
*   PMOS unit  w=8u l=1u  gate vbp, cascode w=8u l=1u at vbpc  10 uA
* no self-biased branch: all from iref, no zero-current state
* budget 0.15 mA at tt with iref; draws 5 x 10 uA besides iref
* ---- input branch ------------------------------------------------------------
* low-voltage cascode diode on iref; the unit's drain sits at
* vbnc - VGS(casc), ~0.2 V, as in every copy of it
XMN1c iref vbnc n1   vss  sg13_lv_nmos w=2u   l=1u    $ unit cascode, at vbnc
XMN1  n1   iref vss  vss  sg13_lv_nmos w=2u   l=1u    $ NMOS unit, takes iref
* ---- vbn ---------------------------------------------------------------------
* a PMOS unit copy into a second cascode diode: this cell drives the
* shared gate line, not the bench's pin
XMP5c vbn  vbpc n5p  vdd  sg13_lv_pmos w=8u   l=1u    $ unit cascode, at vbpc
XMP5  n5p  vbp  vdd  vdd  sg13_lv_pmos w=8u   l=1u    $ PMOS unit, 10 uA
XMN5c vbn  vbnc n5   vss  sg13_lv_nmos w=2u   l=1u    $ unit cascode, at vbnc
XMN5  n5   vbn  vss  vss  sg13_lv_nmos w=2u   l=1u    $ NMOS unit, drives vbn
* ---- vbp ---------------------------------------------------------------------
* an NMOS unit copy of iref into the PMOS low-voltage cascode diode;
* cascode 8 units wide, gate on iref (VGS ~0.3 V): n3 sits near the
* input unit's 0.19 V without vbnc, which would allow a zero-current state
XMN3c vbp  iref n3   vss  sg13_lv_nmos w=16u  l=1u    $ 8 units, gate on iref
XMN3  n3   iref vss  vss  sg13_lv_nmos w=2u   l=1u    $ NMOS unit, copies iref
XMP3c vbp  vbpc p3   vdd  sg13_lv_pmos w=8u   l=1u    $ unit cascode, at vbpc
XMP3  p3   vbp  vdd  vdd  sg13_lv_pmos w=8u   l=1u    $ PMOS unit, drives vbp
* ---- vbnc --------------------------------------------------------------------
XMP2c vbnc vbpc n2   vdd  sg13_lv_pmos w=8u   l=1u    $ unit cascode, at vbpc
XMP2  n2   vbp  vdd  vdd  sg13_lv_pmos w=8u   l=1u    $ PMOS unit, 10 uA
XMNB  vbnc vbnc vss  vss  sg13_lv_nmos w=0.5u l=1u    $ quarter width: VGS + ~Vdsat
* ---- vbpc --------------------------------------------------------------------
XMN4c vbpc iref n4   vss  sg13_lv_nmos w=16u  l=1u    $ 8 units, gate on iref
XMN4  n4   iref vss  vss  sg13_lv_nmos w=2u   l=1u    $ NMOS unit, 10 uA
XMPB  vbpc vbpc vdd  vdd  sg13_lv_pmos w=2u   l=1u    $ quarter-width PMOS diode
.ends sn_bias
