* ==============================================================================
* sn_channel -- one Snitra timing channel, top level
* ==============================================================================
.include sn_bias.spice
.include sn_buffer.spice
.include sn_dac.spice
.include sn_disc.spice
.include sn_lvds.spice
.subckt sn_channel in outp outn iref range_b code0 code1 code2 code3 code4 code5 vdd vss
* ---- blocks ------------------------------------------------------------------
Xbias  iref vbn vbnc vbp vbpc vdd vss sn_bias
Xbuf   in isum range_b vbn vbnc vbp vbpc vdd vss sn_buffer
Xdac   code0 code1 code2 code3 code4 code5 isum vbp vbpc vdd vss sn_dac
Xdisc  isum dout doutb vbn vbp vdd vss sn_disc
Xlvds  dout doutb outp outn vbn vbp vdd vss sn_lvds
* ---- estimated wire loads ----------------------------------------------------
* wires between blocks: ~0.2 fF/um of minimum-width metal, floorplan
* lengths; the drawn buffer and discriminator bring their own wiring
* in their extraction, and no drawn cell holds these top-level runs
XWin   in    vss cap_cmim w=5.2u l=5.2u                          $ pad to M1, 200 um
XWisum isum  vss cap_cmim w=3.6u l=3.6u                          $ summing node, 100 um
XWd    dout  vss cap_cmim w=2.6u l=2.6u                          $ to driver, 50 um
XWdb   doutb vss cap_cmim w=2.6u l=2.6u                          $ to driver, 50 um
XWop   outp  vss cap_cmim w=3.6u l=3.6u                          $ to pad, 100 um
XWon   outn  vss cap_cmim w=3.6u l=3.6u                          $ to pad, 100 um
.ends sn_channel
