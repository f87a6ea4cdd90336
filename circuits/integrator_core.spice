* First integrator core
.subckt integrator_core vdd vss ibias pd pdb vcm vgp vgn outp outn sensep sensen pbias
xbias vdd vss ibias pd pdb pbias bias
xota vdd vss vgp vgn outp outn pbias cmctl ota1
xcmfb vdd vss sensep sensen vcm pbias pd cmctl cmfb
.ends integrator_core
