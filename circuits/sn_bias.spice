* sn_bias -- wide-swing cascoded mirror gates for every Snitra block.
* The bench pushes 10 uA into iref. Units that the other blocks copy:
*   NMOS unit  sg13_lv_nmos w=2u l=1u  (gate vbn, cascode w=2u l=1u at vbnc)  = 10 uA
*   PMOS unit  sg13_lv_pmos w=8u l=1u  (gate vbp, cascode w=8u l=1u at vbpc)  = 10 uA
* No branch is self-biased: every current comes from iref, so there is no zero-current state.
* Budget 0.15 mA at tt with iref; this cell draws 5 x 10 uA besides iref.
.subckt sn_bias iref vbn vbnc vbp vbpc vdd vss
* Input branch: low-voltage cascode diode on iref; the unit's drain sits at
* vbnc - VGS(casc), about 0.2 V, as in every copy of it.
XMN1c iref vbnc n1 vss sg13_lv_nmos w=2u l=1u
XMN1  n1   iref vss vss sg13_lv_nmos w=2u l=1u
* vbn: a PMOS unit copies the current into a second cascode diode, so that the gate line
* that the blocks share is driven by this cell and not by the bench's pin.
XMP5c vbn  vbpc n5p vdd sg13_lv_pmos w=8u l=1u
XMP5  n5p  vbp  vdd vdd sg13_lv_pmos w=8u l=1u
XMN5c vbn  vbnc n5  vss sg13_lv_nmos w=2u l=1u
XMN5  n5   vbn  vss vss sg13_lv_nmos w=2u l=1u
* vbp: an NMOS unit copies iref into the PMOS low-voltage cascode diode. Its cascode is
* 8 units wide with its gate on iref (VGS about 0.3 V), so the unit's drain sits near the
* input unit's 0.19 V without depending on vbnc (which would allow a zero-current state).
XMN3c vbp  iref n3  vss sg13_lv_nmos w=16u l=1u
XMN3  n3   iref vss vss sg13_lv_nmos w=2u l=1u
XMP3c vbp  vbpc p3  vdd sg13_lv_pmos w=8u l=1u
XMP3  p3   vbp  vdd vdd sg13_lv_pmos w=8u l=1u
* vbnc: 10 uA from a PMOS unit into a quarter-width diode, VGS + about one Vdsat.
XMP2c vbnc vbpc n2  vdd sg13_lv_pmos w=8u l=1u
XMP2  n2   vbp  vdd vdd sg13_lv_pmos w=8u l=1u
XMNB  vbnc vbnc  vss vss sg13_lv_nmos w=0.5u l=1u
* vbpc: 10 uA from an NMOS unit out of a quarter-width PMOS diode.
XMN4c vbpc iref n4  vss sg13_lv_nmos w=16u l=1u
XMN4  n4   iref vss vss sg13_lv_nmos w=2u l=1u
XMPB  vbpc vbpc vdd vdd sg13_lv_pmos w=2u l=1u
.ends sn_bias
