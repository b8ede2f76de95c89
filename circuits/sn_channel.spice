* sn_channel -- one Snitra timing channel: bias, buffer, DAC, discriminator and driver,
* with the estimated wire loads between the blocks (cap_cmim standing for routing until the
* blocks are drawn; sizes from a floorplan estimate of ~0.2 fF/um of minimum-width metal).
* range_b and code0..5 are static CMOS levels.
.include sn_bias.spice
.include sn_buffer.spice
.include sn_dac.spice
.include sn_disc.spice
.include sn_lvds.spice
.subckt sn_channel in outp outn iref range_b code0 code1 code2 code3 code4 code5 vdd vss
Xbias iref vbn vbnc vbp vbpc vdd vss sn_bias
Xbuf  in isum range_b vbn vbnc vbp vbpc vdd vss sn_buffer
Xdac  code0 code1 code2 code3 code4 code5 isum vbp vbpc vdd vss sn_dac
Xdisc isum dout doutb vbn vbp vdd vss sn_disc
Xlvds dout doutb outp outn vbn vbp vdd vss sn_lvds
* Wire loads: in, ~200 um from the pad to M1 (~40 fF); isum, ~100 um joining buffer, DAC and
* discriminator (~20 fF); dout/doutb ~50 um each (~10 fF); the driver's outputs to their
* pads, ~100 um each (~20 fF).
XWin   in    vss cap_cmim w=5.2u l=5.2u
XWisum isum  vss cap_cmim w=3.6u l=3.6u
XWd    dout  vss cap_cmim w=2.6u l=2.6u
XWdb   doutb vss cap_cmim w=2.6u l=2.6u
XWop   outp  vss cap_cmim w=3.6u l=3.6u
XWon   outn  vss cap_cmim w=3.6u l=3.6u
.ends sn_channel
