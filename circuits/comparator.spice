* StrongARM comparator
.subckt comparator vdd vss gclk pd inp inn latp latn

* clock buffer
xclkinv gclk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_1

* tail switch
xtail tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fast strobe, 1 V overdrive at 1.62 V

* input pair, PMOS because the input sits at 0.6 V
xinp nodeq inn tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 um2 each, offset shaped by the loop
xinn nodep inp tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regenerative pair
xlatchpp outn outp nodep vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatchpn outp outn nodeq vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatchnp outn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatchnn outp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to ground while gclk is low
xrstp nodep clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, nodes settle in the low phase
xrstq nodeq clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrstop outp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrston outn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SR latch holds the decision through the low phase
* pd clears it, because with the StrongARM reset and no clock it would otherwise rest at its metastable point.
* Both gates are NOR3 so that the two StrongARM outputs see the same load.
xsrp outn latn pd vss vss vdd vdd latp sky130_fd_sc_hd__nor3_1
xsrn outp latp vss vss vss vdd vdd latn sky130_fd_sc_hd__nor3_1
.ends comparator
