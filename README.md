# Second-order CT sigma-delta modulator for ECoG, SKY130

This is a duty-cycled, microwatt, second-order continuous-time sigma-delta modulator hard
macro on SKY130 for a multiplexed ECoG recording chip. It converts a 4 kHz band at a 512 kHz
clock (oversampling ratio 64) with a single-bit quantizer, runs free for spectral use or in
incremental mode (256-cycle conversions from reset, decimated by a second-order cascade of
integrators), and has a power-down pin with a defined wake-up.

Both integrators are active-RC stages on a fully differential inverter OTA: nfet_01v8_lvt and
pfet_01v8 inverters in weak inversion between a top PMOS mirror and a bottom NMOS sink, each
with a continuous-time CMFB that senses the outputs on gates and sets the whole sink current. The loop is CIFF. A passive
resistor network with MIM shunt capacitors sums both integrators and a direct DAC path at the
input of a StrongARM comparator. The comparator is strobed on the rising clock edge and its
decision is re-timed on the falling edge, so the resistive NRZ DAC switches half a period
after sampling, and the direct path compensates that excess loop delay.

```
             R1                C1                    R2          C2
 inp/inn --/\/\--+-----------||------+       +-----/\/\---+---||---+
                 |  +--------------+ |  x1   |            | +--------------+  x2
                 +--| OTA1 + CMFB1 |-+-------+            +-| OTA2 + CMFB2 |--+
        Rdac     |  +--------------+ |                      +--------------+  |
 DAC ---/\/\-----+        ^ bias     |  Rf1 || Cf1              Rf2 || Cf2    |
  ^                       |          +--/\/\--+----------------/\/\----------+
  |  ibias --> bias ------+--> OTA2, CMFBs    |  sum
  |                                DAC --/\/\-+  (R0 || C0, direct path)
  |                                           v
  |   bit  +-----------+ falling edge +------------+ rising edge
  +--------| re-timer  |<-------------| StrongARM  |<---- clk (gated by pd)
           +-----------+              +------------+
```

## Results

Integrator 1's core (its OTA, CMFB and bias) is drawn and every bench that holds it simulates
its extracted layout (capacitance only), which signoff extracts with Magic and matches against
the schematic before it simulates it. The other blocks
are simulated from their schematics. Each figure below was made by the bench named in the last column with
`signoff sim signoff/modulator.toml BENCH --corner CORNER` on the netlists of this revision,
and `make test` repeats all of them. Devices are silent in a transient, so the transistor
SNDR holds quantization and distortion, not circuit noise.

| Parameter | Conditions | tt | ss_cold | ff_hot | Limit | Run (bench) |
|---|---|---|---|---|---|---|
| SNDR, transistors | -5 dBFS, 1 kHz, 2048 periods | 67.48 dB | 65.99 dB | 68.44 dB | at least 55 dB at tt, project row 58 dB at every corner | tran |
| Internal reset peak | same run, rst pin low | 16 uV | 19 uV | 20 uV | at most 0.1 V (project row) | tran |
| Power | vdd times supply, ibias and reference currents | 10.04 uW | 9.64 uW | 11.32 uW | at most 40 uW at tt | tran |
| Incremental error | +0.2 FS, 256 periods, from power-down | 0.020 % FS | 0.075 % FS | 0.011 % FS | at most 2 % FS | incremental |
| Incremental error, mismatch | 10 samples at tt, worst | 0.48 % FS | | | at most 2 % FS | incremental |
| Wake-up | supply ramp with pd high; pd asserted while running | 8.06 us | 8.79 us | 8.06 us | at most 20 us | wakeup |
| Core wake-up | core current within 2 %, output CM within 10 mV | 7.15 us, 4.19 us | 7.77 us, 4.86 us | 7.04 us, 3.79 us | | core_wakeup (a) |
| Power-down current | clock running, analog and macro logic | | | 5.3 nA (4.8 + 0.5) | at most 200 nA at ff_hot | powerdown |
| CMFB phase margin | integrator 1 (extracted), integrator 2 | 64.3 deg, 73.6 deg | 70.9 deg, 74.9 deg | 63.0 deg, 71.3 deg | at least 55 deg | stability |
| Differential loop phase margin | both integrators, each loaded by its next stage | 88.3 deg or more | 88.1 deg or more | 88.7 deg or more | at least 55 deg | stability |
| Settled output CM against vcm | integrator 1, integrator 2 | 0.68 mV, 0.49 mV | 0.47 mV, 0.57 mV | 1.80 mV, 1.32 mV | at most 5 mV (project row) | stability |
| Settled output CM, mismatch | 10 samples, worst of integrator 1, integrator 2 | 2.83 mV, 1.66 mV | 2.66 mV, 1.80 mV (a) | 3.90 mV, 2.42 mV (a) | at most 5 mV (project row) | stability |
| Mirror drops | OTA2 top, bottom (OTA1 runs at the same current density) | 391 mV, 189 mV | 140 mV, 156 mV | 675 mV, 231 mV | | stability |
| Mirror compliance | current at 100 mV over current at 200 mV, top, bottom | | 98.19 %, 97.36 % | | at least 98 % (project rows, bottom out of reach) | mirror |
| Loaded DC gain | OTA1 (1 uA per inverter), OTA2 (0.5 uA) | 33.6 dB, 31.7 dB | 34.3 dB, 32.7 dB | 32.4 dB, 30.4 dB | target 30 dB | stability |
| OTA1 offset, mismatch | 10 samples at tt, standard deviation | 0.35 mV | | | target 0.7 mV | core_offset (a) |
| Direct-path step at T/2 | over its final value, kickback included | 0.998 | 1.008 | 0.988 | at least 0.95 | summer |
| DAC edge | after the falling clock edge at the pin | 2.3 ns | 3.9 ns | 1.6 ns | at most 5 ns | summer |
| Comparator decision | 100 uV input | 1.8 ns | 20.0 ns | 0.8 ns | at most 400 ns | comparator |
| Controller layout | stock OpenROAD flow on sky130hd, DRC violations after detailed routing | 0 | | | 0 | flow |
| Controller slack | worst of the slow and fast Liberty corners with 5 % derates, setup and hold | 912.4 ns, 0.156 ns | | | at least 0 | flow |
| Controller bench | failed checks around the model; unknown outputs after reset in Icarus | 0, 0 | | | 0, 0 | controller (b) |
| SNDR, model | -5 dBFS, 1 kHz, 16384 periods, noise from .noise (an estimate) | 68.65 dB | 64.85 dB | 68.02 dB | at least 55 dB (58 dB stretch) | model (b) |
| Dynamic range, model | amplitude sweep | 71.19 dB | 66.61 dB | 73.32 dB | at least 65 dB (stretch) | model (b) |
| Input noise, estimate | in-band, input-referred, from .noise | 24.0 uV rms | | | | model (b) |
| Model against transistors | +0.2 FS conversion | 0.031 % FS | 0.086 % FS | 0.000 % FS | at most 0.5 % FS | model (b) |

Figures marked (b) come from `signoff sim signoff/modulator.toml BENCH` on the branch that added
the model, its bench and the controller's benches (commits a5bb54c and 88eedf2), with the same
circuits. Every figure in the table without a mark comes from the whole CI run (`.ci/run`, `make test`)
on commit bfc3b13, with the 8 cores shared between its runs and three other jobs. Figures marked
(a) come from `signoff sim signoff/modulator.toml BENCH` on commit 7953d9c, which has the same
circuits: core_wakeup and core_offset are run only while designing, and the CI run of that
commit judged the settled CM over mismatch at tt alone (the rows now hold at every corner). The
tran run took 1516 s, 1536 s and 1340 s of CPU at tt, ss_cold and ff_hot in that run, and
1179 s, 1305 s and 1077 s in the CI run on commit 6654170, which gave the same figures.
Every bench starts from zero supply and powers the macro up (see the bench fixture):
solved at full supply, the operating point had false solutions with the summer's resistor
chains at kilovolts (Design failures, "False operating points fed by the summer's resistor
chains").

Corners: tt is typical at 1.8 V and 27 C, ss_cold is ss at 1.62 V and 0 C with high
resistors and capacitors, ff_hot is ff at 1.98 V and 70 C with low resistors and capacitors.
The rows of the specification that are not met or not built yet are listed, with their
reasons, in `signoff/pending`, which continuous integration prints. The four corner crossings
that CI does not run are in the document Corner crossings (`make crossings`).

![Spectrum of the transistor-level bitstream at tt](doc/psd_tt.png)

The drawn core of integrator 1 is 121.9 um by 115.5 um (14070 um2). It passes the kit's
KLayout DRC deck, Magic's DRC and LVS, and its CMFB margin row on the extracted netlist, in
`signoff run signoff/integrator_core.toml`, which ended SIGNOFF PASS in the same CI run.

![Layout of integrator 1's core](doc/integrator_core.png)

## Quick start

On a machine with the tools below, from the repository root:

```
make tran    # main job: the tt transistor run, prints SNDR and power, writes build/psd_tt.png
make test    # the tests: pytest, then signoff run on every configuration in signoff/
make model-sweep   # outside CI: the model over RC scale and clock duty (document Model sweep)
make datasheet     # after a whole sign-off run: the datasheet from its results
```

`make test` is what continuous integration runs (`.ci/run`).

## Requirements

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, which runs every bench at every corner and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list. |
| ngspice 45 with XSPICE d_cosim | every simulation; the controller runs inside it through Icarus |
| Icarus Verilog (iverilog) | builds the incremental controller for d_cosim, its reset test and its bench around the model |
| OpenROAD flow scripts at `$FLOW_HOME`, with Yosys and OpenROAD | place and route the controller on sky130hd (`flow/`) |
| Magic | draws integrator 1's core from the kit's device generators (`make layout`) |
| KLayout with its Python module | renders the layout picture (`make layout-picture`); signoff runs the kit's DRC deck in it |
| SKY130 PDK (sky130A) under `$PDK_ROOT` | device models and standard cells |
| Python 3.11 | measurement code; numpy, scipy, matplotlib and pytest are pinned in `requirements.txt` and installed into `build/venv` by make |

## Ports

| Signal | Direction | Domain | Description |
|---|---|---|---|
| vdd, vss | supply | | 1.62 to 1.98 V, one supply for analog and macro logic |
| inp, inn | input | analog | differential input, full scale 0.667 Vpp (0.3335 V differential peak), common mode at vcm |
| vrefp, vrefn | input | analog | DAC references, vcm + 0.16675 V and vcm - 0.16675 V |
| vcm | input | analog | 0.60 V reference for the input, the DAC and both CMFB loops (see below) |
| ibias | input | analog | 500 nA bias current, sunk into an NMOS diode |
| clk | input | digital | 512 kHz, 48 to 52 % duty, rail to rail |
| pd | input | digital | power-down, active high |
| rst | input | digital | integrator reset, active high, re-timed inside the macro on the falling clock edge |
| bit | output | digital | modulator output, re-timed on the falling clock edge, one value per period |

vcm is 0.60 V. The OTA needs Vgs,n + 0.1 V <= vcm <= vdd - 0.1 V - Vsg,p at its current
density (0.5 uA per inverter in OTA2, 1 uA in OTA1's devices of twice the width). At
ss_cold the inverter's operating point gives Vgs,n = 0.466 V and
Vsg,p = 0.888 V, so vcm must lie between 0.566 V and 0.632 V. At ff_hot the window is
0.491 V to 1.169 V. 0.60 V sits in the middle of the narrower ss_cold window. Full scale (FS)
in every figure is the 0.3335 V differential peak, so 1 % FS is 3.335 mV.

## Normal operation

Hold pd low, run the clock and release rst. The bit stream then carries the input in its
average: bit 1 selects the DAC level +FS and bit 0 the level -FS. The loop filter is mapped
from the NTF (1 - z^-1)^2 with NRZ pulses delayed by half a period, with c1 = 0.3, c2 = 0.5,
d1 = d2 = 6.67 and d0 = 0.875, and each RC placed at 1.20 times T/c.

| Block | File | Contents |
|---|---|---|
| ota | `circuits/ota.spice` | integrator 2's OTA: two inverters at 0.5 uA each between a shared top mirror and a bottom sink that the CMFB drives |
| ota1 | `circuits/ota1.spice` | integrator 1's OTA: the same circuit with every device twice as wide, 1 uA per inverter, for 30 dB of loaded gain at ff_hot |
| cmfb | `circuits/cmfb.spice` | one lvt PMOS pair for each output against vcm, setting the bottom sink |
| bias | `circuits/bias.spice` | ibias diode, PMOS gate line, start-up kick, power-down clamps |
| integrator_core | `circuits/integrator_core.spice` | ota, cmfb and bias of integrator 1, drawn by `layout/integrator_core.tcl` (`make layout`) |
| integrator1, integrator2 | `circuits/integrator.spice` | R in 10 segments, C and reset transmission gates around each core |
| dac | `circuits/dac.spice` | lvt transmission gates from vrefp and vrefn, Rdac in 10 segments |
| summer | `circuits/summer.spice` | Rf1, Rf2 and R0 in res_xhigh_po, 10 segments each, MIM shunt capacitors, crossed branches that cancel the sum node's feedback into the integrators, antenna diodes |
| comparator | `circuits/comparator.spice` | PMOS-input StrongARM, SR latch cleared by pd, clock buffer |
| retimer | `circuits/retimer.spice` | clock gate, falling-edge flip-flops for bit and reset, DAC drivers (kit cells) |
| modulator | `circuits/modulator.spice` | top level with the ports above |

## Incremental mode

The controller (`rtl/incremental_controller.sv`) raises rst, releases it for a window of
exactly 256 DAC pulses, samples each bit on the rising edge in the middle of its pulse and
reports D = 2 acc2 - acc1. Here acc1 is the sum of the bits (as +1 and -1) and acc2 the sum
of acc1. D / 65536 is the input over full scale.

| Port | Direction | Description |
|---|---|---|
| clk | input | the macro clock |
| reset_n | input | asynchronous clear, active low |
| pd | input | power-down, which aborts a conversion and holds rst high |
| convert | input | while high, conversions run back to back with two periods of reset between them |
| bit_in | input | the macro's bit output |
| rst | output | to the macro's rst pin |
| valid | output | one-period pulse when result is new |
| result[17:0] | output | D, signed |

After pd falls, or after reset_n rises, rst stays high for 11 more periods before the first
window opens, so that bias and common mode have settled.

## Power-down and wake-up

With pd high, the bias clamps pull every mirror gate to its rail, so the OTAs and CMFBs carry
no current, and the clock is gated in the first cell it enters. pd also forces the internal
reset high, the bit low and the comparator's latch clear, asynchronously, so the state is
defined after a supply ramp without any clock edge. The internal reset is released only at a
falling clock edge after pd has fallen, and the integrators come up as followers.

When pd falls, an NMOS kick pulls the PMOS gate line down until a replica of the mirror
carries its current, so the 7 pF of mirror gates across both integrators settles in about
5 us instead of 13 us.

The wake-up figure is the later of two times after pd falls: the supply current of
integrator 1's core, which has its own supply branch inside the macro, within 2 % of a run at the same corner that was never powered down, and both integrators' output CM,
averaged over each clock period, within 10 mV of vcm. A bench whose last period is outside
either band fails.

## Verification

Each bench is a plain ngspice deck in `benches/`, listed in `signoff/modulator.toml`, and
prints the CPU time of its run as `cpu_s`. Kit standard cells are simulated from their
extracted layouts.

| Bench | What it runs | Corners | CPU time per run |
|---|---|---|---|
| tran | whole circuit, 16 + 2048 periods, SNDR from the bitstream and power | all | 1077 to 1305 s |
| incremental | whole circuit and the controller in d_cosim, from power-down | all, ss_cold at 1.98 V, and 10 samples at tt | 212 to 298 s |
| wakeup | whole circuit, a never-powered-down reference run and two wake-ups | all | 67 to 78 s |
| powerdown | whole circuit with split rails, pd high, clock running | ff_hot | 21 s |
| stability | loop-break AC of both CMFB loops and both differential loops | all, and 10 samples at each | 6 to 11 s |
| summer | re-timer, DAC, summer and comparator, one DAC edge | all | 39 to 41 s |
| comparator | clock gate and comparator, +/-100 uV | all | 25 to 26 s |
| retimer | power-down forcing and release of the re-timer | all, ff_hot at 1.62 V, ss_cold at 1.98 V | 56 to 58 s |
| controller_cosim | controller in d_cosim against a known bit pattern | all | 70 to 77 s |
| mirror | mirror compliance of integrator 1's core | ss_cold | 0.6 s |
| model | block characterisation at the corner, the model's SNDR, dynamic range and conversion, and the +0.2 FS conversion on transistors | all | 254 to 305 s |
| controller | Icarus reset test of the controller, then the controller around the model (`rtl/tb/`) | once | 4.4 s |
| flow | the controller through the stock OpenROAD flow on sky130hd (`flow/`) | once, slow and fast Liberty inside | 187 s and 203 s in two runs |
| core_wakeup, core_offset, sink_compliance | integrator core alone, and the NMOS sink candidates (run with `signoff sim` while designing) | | |

The CPU times are from the whole CI run on commit 6654170, in which the runs shared eight
cores with two other jobs. The whole run took 33 minutes. The model, controller and flow rows
come from their own `signoff sim` runs on the revision that added them.

The controller has two benches of its own, both run once since no corner bears on them.
`controller` (`benches/controller_bench.py`) first runs the reset test
(`rtl/tb/controller_reset_tb.sv`): two instances, one cleared by reset_n and one by pd alone,
with every input known, driven through reset, power-down during a conversion and during the
wake-up hold; it counts the output bits that are ever X or Z after the clear
(`unknown_outputs`). It then runs the self-checking bench (`rtl/tb/controller_tb.sv`): the
controller converts the bitstream of the model's top module `ctsdm_model` (ideal parameters in
`tests/cases/model_params_ideal.txt`) for DC inputs from -0.95 to +0.95 FS, back to back, with
convert dropped in a window and between windows, pd in a window, in the wake-up hold and between
windows, and reset_n in a window. A reference of the sequence in Incremental mode gives rst and
valid at every rising edge, and each code is checked against D = sum of (2N - 2k - 1) b[k] computed from the
bits that the bench reads off the model in the window; within +/-0.8 FS the code must also read
the input within 1 % FS. It prints `failures`.

`flow` (`flow/flow.py`) runs the stock flow's Makefile from `$FLOW_HOME` with `flow/config.mk`
and the SDC `flow/incremental_controller.sdc` in a build folder, on two cores, with
CORNERS = slow fast: ss at 1.60 V and 100 C, and ff at 1.95 V and -40 C, since the kit has no
Liberty at the macro's 1.62 V or 1.98 V (1.95 V is its highest). It prints the DRC violations
left after detailed routing and the worst setup and hold slack of both corners on the extracted
final layout. pd and reset_n are false paths: they clear at once and their release is re-timed by
the controller's synchroniser.

The measurement code in `python/ctsdm` (spectrum, SNDR, bit decisions, settling) has its own
tests in `tests/`. The design review of the plan and its covering runs are in
the document Design review, and the failures met during design, with their fixes, in Design
failures; both are under `doc/`.
