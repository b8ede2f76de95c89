* ==============================================================================
* sn_dac -- 6-bit binary-weighted threshold DAC into isum
* ==============================================================================
.subckt sn_dac code0 code1 code2 code3 code4 code5 isum vbp vbpc vdd vss
* ---- scale -------------------------------------------------------------------
* the discriminator trips ~5 uA under the DAC current, so the LSB is
* not I_pe/32: 1.8u (~0.78 uA) puts the channel's code-21 threshold
* near 0.66 PE at tt; 1.38u (I_pe/32) with a zero-current trip read
* 0.84 PE (mc mean, whole run of 2fcc198: the discriminator's lag)
* ---- unit cell ---------------------------------------------------------------
* a copy of sn_bias's PMOS unit (vbp, vbpc) scaled by geometry, sized
* for what the bias delivers (func idac_ua at tt), not for an ideal
* 10 uA; LSB source w=1.8u l=4u at VSG = vdd - vbp, ~0.78 uA;
* long l for matching (A_VT / sqrt(W L))
.param wsrc=1.8u lsrc=4u wcas=1u lcas=1u
* ---- bits --------------------------------------------------------------------
* each bit: source (vbp) -> cascode (vbpc) -> PMOS switch -> isum
* the switch is cascoded: its size sets no current, only isum's
* load: one small switch a bit (63 unit-sized ones put ~80 fF on isum)
* bit i: one instance, m = 2^i (one mismatch draw a bit, as the kit
* scales it); static CMOS code levels: a local inverter per bit
* drives its switch, on while code_i is high
* ---- bit 0: 1 LSB ------------------------------------------------------------
XI0p  cb0   code0 vdd  vdd  sg13_lv_pmos w=0.5u   l=0.13u         $ local inverter
XI0n  cb0   code0 vss  vss  sg13_lv_nmos w=0.3u   l=0.13u         $ small: static level
XS0   s0    vbp   vdd  vdd  sg13_lv_pmos w={wsrc} l={lsrc} m=1    $ source, 1 unit
XC0   c0    vbpc  s0   vdd  sg13_lv_pmos w={wcas} l={lcas} m=1    $ cascode, at vbpc
XW0   isum  cb0   c0   vdd  sg13_lv_pmos w=0.3u  l=0.13u m=1    $ one switch, small drain
* ---- bit 1: 2 LSB ------------------------------------------------------------
XI1p  cb1   code1 vdd  vdd  sg13_lv_pmos w=0.5u   l=0.13u         $ local inverter
XI1n  cb1   code1 vss  vss  sg13_lv_nmos w=0.3u   l=0.13u         $ small: static level
XS1   s1    vbp   vdd  vdd  sg13_lv_pmos w={wsrc} l={lsrc} m=2    $ source, 2 units
XC1   c1    vbpc  s1   vdd  sg13_lv_pmos w={wcas} l={lcas} m=2    $ cascode, at vbpc
XW1   isum  cb1   c1   vdd  sg13_lv_pmos w=0.3u  l=0.13u m=1    $ one switch, small drain
* ---- bit 2: 4 LSB ------------------------------------------------------------
XI2p  cb2   code2 vdd  vdd  sg13_lv_pmos w=0.5u   l=0.13u         $ local inverter
XI2n  cb2   code2 vss  vss  sg13_lv_nmos w=0.3u   l=0.13u         $ small: static level
XS2   s2    vbp   vdd  vdd  sg13_lv_pmos w={wsrc} l={lsrc} m=4    $ source, 4 units
XC2   c2    vbpc  s2   vdd  sg13_lv_pmos w={wcas} l={lcas} m=4    $ cascode, at vbpc
XW2   isum  cb2   c2   vdd  sg13_lv_pmos w=0.3u  l=0.13u m=1    $ one switch, small drain
* ---- bit 3: 8 LSB ------------------------------------------------------------
XI3p  cb3   code3 vdd  vdd  sg13_lv_pmos w=0.5u   l=0.13u         $ local inverter
XI3n  cb3   code3 vss  vss  sg13_lv_nmos w=0.3u   l=0.13u         $ small: static level
XS3   s3    vbp   vdd  vdd  sg13_lv_pmos w={wsrc} l={lsrc} m=8    $ source, 8 units
XC3   c3    vbpc  s3   vdd  sg13_lv_pmos w={wcas} l={lcas} m=8    $ cascode, at vbpc
XW3   isum  cb3   c3   vdd  sg13_lv_pmos w=0.3u  l=0.13u m=1    $ one switch, small drain
* ---- bit 4: 16 LSB -----------------------------------------------------------
XI4p  cb4   code4 vdd  vdd  sg13_lv_pmos w=0.5u   l=0.13u         $ local inverter
XI4n  cb4   code4 vss  vss  sg13_lv_nmos w=0.3u   l=0.13u         $ small: static level
XS4   s4    vbp   vdd  vdd  sg13_lv_pmos w={wsrc} l={lsrc} m=16   $ source, 16 units
XC4   c4    vbpc  s4   vdd  sg13_lv_pmos w={wcas} l={lcas} m=16   $ cascode, at vbpc
XW4   isum  cb4   c4   vdd  sg13_lv_pmos w=0.5u  l=0.13u m=1    $ one switch, small drain
* ---- bit 5: 32 LSB -----------------------------------------------------------
XI5p  cb5   code5 vdd  vdd  sg13_lv_pmos w=0.5u   l=0.13u         $ local inverter
XI5n  cb5   code5 vss  vss  sg13_lv_nmos w=0.3u   l=0.13u         $ small: static level
XS5   s5    vbp   vdd  vdd  sg13_lv_pmos w={wsrc} l={lsrc} m=32   $ source, 32 units
XC5   c5    vbpc  s5   vdd  sg13_lv_pmos w={wcas} l={lcas} m=32   $ cascode, at vbpc
XW5   isum  cb5   c5   vdd  sg13_lv_pmos w=1u    l=0.13u m=1    $ one switch, small drain
.ends sn_dac
