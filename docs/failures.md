# Design failures met

- Bias copies with other finger widths: a 10u finger copy of the 2u unit carried ~50% more current. Fix: every copy keeps the unit's finger (2u x 1u NMOS, 8u x 1u PMOS).
- Bias cell: vbn was a floating port (not joined to the input diode). Fix: a second cascode diode driven by a PMOS unit makes vbn.
- Buffer: a PMOS cascode at the mirror input biased from the shared vbpc line turned into ~0.7 pF at d. Fix: a local, decoupled cascode bias (vpcl).
- Buffer: servo copy with 4u cascode fingers against 8u ones gave 2 uA of offset. Fix: one finger geometry for output and copy.
- Buffer, range B: Rin 48 ohm at 10 MHz: M1 (l=0.13u) output resistance is low against the mirror input's high impedance. Open (signoff/pending).
- Channel, range B at code 21: the operating point does not converge with optran off. Open (signoff/pending).
