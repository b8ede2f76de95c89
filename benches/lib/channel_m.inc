* ==============================================================================
* channel_m.inc -- sn_channel with ammeters at isum
* ==============================================================================
* ---- use ---------------------------------------------------------------------
* one channel a deck, one iref: the deck includes sn_channel.spice
* (the blocks) and then this, and instantiates X1 of sn_channel_m;
* it follows circuits/sn_channel.spice block for block and load for
* load (change both together)
* ---- probed top level --------------------------------------------------------
.subckt sn_channel_m in outp outn iref range_b code0 code1 code2 code3 code4 code5 vdd vss
Xbias  iref vbn vbnc vbp vbpc vdd vss sn_bias
Xbuf   in isb range_b vbn vbnc vbp vbpc vdd vss sn_buffer
Vam    isum isb    0                                         $ buffer ammeter
Xdac   code0 code1 code2 code3 code4 code5 isd vbp vbpc vdd vss sn_dac
Vdm    isd  isum   0                                         $ DAC ammeter
Xdisc  isum dout doutb vbn vbp vdd vss sn_disc
Xlvds  dout doutb outp outn vbn vbp vdd vss sn_lvds
XWin   in    vss cap_cmim w=5.2u l=5.2u
XWisum isum  vss cap_cmim w=3.6u l=3.6u
XWd    dout  vss cap_cmim w=2.6u l=2.6u
XWdb   doutb vss cap_cmim w=2.6u l=2.6u
XWop   outp  vss cap_cmim w=3.6u l=3.6u
XWon   outn  vss cap_cmim w=3.6u l=3.6u
.ends sn_channel_m
