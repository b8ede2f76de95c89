* sn_dac -- 6-bit binary-weighted threshold DAC: cascoded PMOS sources into isum.
* LSB = I_pe/32 with I_pe the buffer's 1-PE peak at isum (~14 uA at tt in both ranges):
* code 21 = 0.656 PE, code 63 = 1.97 PE. The unit is a copy of the bias cell's PMOS unit
* (vbp, vbpc) scaled by geometry; its size is set for the current the bias actually
* delivers (0.43 uA at tt, from the dac bench of the channel), not for an ideal 10 uA.
* Bit i is one instance with m = 2^i (one mismatch draw a bit, as the kit scales it).
* Each bit: source (vbp) -> cascode (vbpc) -> PMOS switch (on when code_i is high) -> isum.
* Static CMOS code levels; a local inverter per bit drives its switch.
.subckt sn_dac code0 code1 code2 code3 code4 code5 isum vbp vbpc vdd vss
* LSB cell: w=1u l=4u at VSG = vdd - vbp; long l for matching (A_VT / sqrt(W L)).
.param wsrc=1u lsrc=4u wcas=1u lcas=1u wsw=1u lsw=0.13u
XI0p cb0 code0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XI0n cb0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XS0  s0  vbp  vdd vdd sg13_lv_pmos w={wsrc} l={lsrc} m=1
XC0  c0  vbpc s0  vdd sg13_lv_pmos w={wcas} l={lcas} m=1
XW0  isum cb0 c0  vdd sg13_lv_pmos w={wsw} l={lsw} m=1
XI1p cb1 code1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XI1n cb1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XS1  s1  vbp  vdd vdd sg13_lv_pmos w={wsrc} l={lsrc} m=2
XC1  c1  vbpc s1  vdd sg13_lv_pmos w={wcas} l={lcas} m=2
XW1  isum cb1 c1  vdd sg13_lv_pmos w={wsw} l={lsw} m=2
XI2p cb2 code2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XI2n cb2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XS2  s2  vbp  vdd vdd sg13_lv_pmos w={wsrc} l={lsrc} m=4
XC2  c2  vbpc s2  vdd sg13_lv_pmos w={wcas} l={lcas} m=4
XW2  isum cb2 c2  vdd sg13_lv_pmos w={wsw} l={lsw} m=4
XI3p cb3 code3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XI3n cb3 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XS3  s3  vbp  vdd vdd sg13_lv_pmos w={wsrc} l={lsrc} m=8
XC3  c3  vbpc s3  vdd sg13_lv_pmos w={wcas} l={lcas} m=8
XW3  isum cb3 c3  vdd sg13_lv_pmos w={wsw} l={lsw} m=8
XI4p cb4 code4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XI4n cb4 code4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XS4  s4  vbp  vdd vdd sg13_lv_pmos w={wsrc} l={lsrc} m=16
XC4  c4  vbpc s4  vdd sg13_lv_pmos w={wcas} l={lcas} m=16
XW4  isum cb4 c4  vdd sg13_lv_pmos w={wsw} l={lsw} m=16
XI5p cb5 code5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XI5n cb5 code5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XS5  s5  vbp  vdd vdd sg13_lv_pmos w={wsrc} l={lsrc} m=32
XC5  c5  vbpc s5  vdd sg13_lv_pmos w={wcas} l={lcas} m=32
XW5  isum cb5 c5  vdd sg13_lv_pmos w={wsw} l={lsw} m=32
.ends sn_dac
