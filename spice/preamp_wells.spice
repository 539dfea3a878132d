* ----------------------------------------------------------------------------
* preamp_wells.spice       well junctions of the preamp pair
* ----------------------------------------------------------------------------
* Magic extracts no well junctions, so these stand beside the drawn pair in
* every view. Areas (um2) and perimeters (um) are the drawn ones.
*
* The kit's parasitic diode subcircuits put every operating point of the
* pair on a false state, even at 0.01 um2, so each junction is a plain diode
* with the saturation current densities, emission coefficient and
* temperature law of the kit's model of that junction.

.subckt preamp_wells AVSS VREF PWA PWB

* pseudo-resistor p-wells to their deep n-wells on VREF, kit model pw2dn
XJPWA  PWA  VREF junction_pw  area=105.64 perim=86.46
XJPWB  PWB  VREF junction_pw  area=105.64 perim=86.46

* deep n-wells to substrate, one a channel, kit model ps2dn
XJDNWA AVSS VREF junction_dnw area=205.58 perim=95.26
XJDNWB AVSS VREF junction_dnw area=205.58 perim=95.26

.ends preamp_wells

.subckt junction_pw a c area=1 perim=1
D1     a    c    well_pw
.model well_pw  d is={1.4693e-17*area + 7.41e-18*perim} n=1.0791 xti=3.0 eg=1.17 tnom=30
.ends junction_pw

.subckt junction_dnw a c area=1 perim=1
D1     a    c    well_dnw
.model well_dnw d is={6.1049e-17*area + 8.1115e-16*perim} n=1.0791 xti=1.0 eg=1.17 tnom=30
.ends junction_dnw
