* sn_lvds draft 1
.subckt sn_lvds din dinb outp outn vbn vbp vdd vss
* predriver
XI1n a1 din vss vss sg13_lv_nmos w=1u l=0.13u
XI1p a1 din vdd vdd sg13_lv_pmos w=2u l=0.13u
XI2n a2 a1 vss vss sg13_lv_nmos w=4u l=0.13u
XI2p a2 a1 vdd vdd sg13_lv_pmos w=8u l=0.13u
XJ1n b1 dinb vss vss sg13_lv_nmos w=1u l=0.13u
XJ1p b1 dinb vdd vdd sg13_lv_pmos w=2u l=0.13u
XJ2n b2 b1 vss vss sg13_lv_nmos w=4u l=0.13u
XJ2p b2 b1 vdd vdd sg13_lv_pmos w=8u l=0.13u
* bridge: a2 = din drives the outn side, b2 = dinb the outp side
XSpp outp b2 ps vdd sg13_lv_pmos w=40u l=0.13u ng=8
XSnp outp b2 ns vss sg13_lv_nmos w=16u l=0.13u ng=4
XSpn outn a2 ps vdd sg13_lv_pmos w=40u l=0.13u ng=8
XSnn outn a2 ns vss sg13_lv_nmos w=16u l=0.13u ng=4
* sink
XMsk ns vbn vss vss sg13_lv_nmos w=172u l=1u ng=86
* fixed source
XMsf ps vbp vdd vdd sg13_lv_pmos w=488u l=1u ng=61
* steered source
XMss ps cmg vdd vdd sg13_lv_pmos w=40u l=0.5u ng=10
XRt cmd cmg vss rsil w=1u l=50u
* CMFB amp
XMd1 cmd cmd vdd vdd sg13_lv_pmos w=4u l=0.5u
XMd2 cmx cmx vdd vdd sg13_lv_pmos w=4u l=0.5u
XMi1 cmd vref tl vss sg13_lv_nmos w=20u l=0.5u ng=4
XMi2 cmx cms tl vss sg13_lv_nmos w=20u l=0.5u ng=4
XMt tl vbn vss vss sg13_lv_nmos w=12u l=1u ng=6
* sense
XRs1 outp cms vss rsil w=0.5u l=800u
XRs2 outn cms vss rsil w=0.5u l=800u
* reference vdd/2
XMr1 vref vref vdd vdd sg13_lv_pmos w=1u l=4u
XMr2 vss vss vref vref sg13_lv_pmos w=1u l=4u
.ends
