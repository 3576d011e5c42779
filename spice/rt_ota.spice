.subckt rt_ota vdda vss inp inn outp outn ibias vcm phi1 phi1_b phi2 phi2_b cmfb cmgate
* cmfb is the switched-capacitor sense output and cmgate the gates of the folding sinks;
* the modulator joins them, and the loop bench opens the common-mode loop between them.

* BIAS MIRROR
* PMOS unit w=6u l=4u carries 1 uA at vbp (the ibias pin)
* unit diode at ibias
XMPB ibias ibias vdda vdda sg13_hv_pmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* two units for 2 uA tail
XMPT1 tail ibias vdda vdda sg13_hv_pmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMPT2 tail ibias vdda vdda sg13_hv_pmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* unit for the sink reference
XMPR1 vbnr ibias vdda vdda sg13_hv_pmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* unit for the NMOS cascode bias
XMPR2 vbnc ibias vdda vdda sg13_hv_pmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* NMOS REFERENCES
* sink unit, 1 uA
XMNR vbnr vbnr vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* weak diode puts the folding nodes near 0.5 V
XMNB vbnc vbnc vss vss sg13_hv_nmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* sink unit for the PMOS cascode bias
XMNR2 vbpc vbnr vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* weak diode leaves the sources 0.5 V
XMPD vbpc vbpc vdda vdda sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* INPUT PAIR
* wide for weak inversion gm
XMP1 foldp inp tail tail sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMP2 foldn inn tail tail sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* FOLDING SINKS
* two sink units per side, 2 uA, gates on the CMFB loop
XMN1A foldp cmgate vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1B foldp cmgate vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2A foldn cmgate vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2B foldn cmgate vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CASCODES AND PMOS LOADS
* NMOS cascodes
XMNC1 outp vbnc foldp vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNC2 outn vbnc foldn vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* PMOS unit sources, 1 uA
XMPS1 srcp ibias vdda vdda sg13_hv_pmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMPS2 srcn ibias vdda vdda sg13_hv_pmos w=6u l=4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* PMOS cascodes, own wells
XMPC1 outp vbpc srcp srcp sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPC2 outn vbpc srcn srcn sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SWITCHED-CAPACITOR CMFB
* sense caps, one unit per output
XCC1 cmfb outp cap_cmim w=4u l=4u
XCC2 cmfb outn cap_cmim w=4u l=4u

* set A refreshed in phi1, across the sense caps in phi2
XCA1 acm aop cap_cmim w=4u l=4u
XCA2 acm aon cap_cmim w=4u l=4u
* small switches for low injection
XSA1 aop phi1 vcm vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSA2 aon phi1 vcm vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSA3 acm phi1 vbnr vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSA4 acm phi2 cmfb vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSA5N aop phi2 outp vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSA5P aop phi2_b outp vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA6N aon phi2 outn vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSA6P aon phi2_b outn vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* set B refreshed in phi2, across the sense caps in phi1
XCB1 bcm bop cap_cmim w=4u l=4u
XCB2 bcm bon cap_cmim w=4u l=4u
* small switches for low injection
XSB1 bop phi2 vcm vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSB2 bon phi2 vcm vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSB3 bcm phi2 vbnr vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSB4 bcm phi1 cmfb vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSB5N bop phi1 outp vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSB5P bop phi1_b outp vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB6N bon phi1 outn vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSB6P bon phi1_b outn vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
XCW1 outp vss cparasitic c=5f
XCW2 outn vss cparasitic c=5f
XCW3 cmfb vss cparasitic c=3f

.ends rt_ota
