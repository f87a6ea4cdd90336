* Second integrator core
* The CMFB senses its own ports, so that a bench can break the CM loop at the OTA outputs.
.subckt integrator2_core vdd vss pd vcm vgp vgn outp outn sensep sensen pbias
xota vdd vss vgp vgn outp outn pbias cmctl ota
xcmfb vdd vss sensep sensen vcm pbias pd cmctl cmfb
.ends integrator2_core
