# DILAS

DILAS is a capless digital LDO for the always-on domain of an optical-link transceiver, where the loss-of-signal and wake logic stay powered while the lanes sleep. It regulates VOUT to a 1.2 V reference for loads of 10 to 200 uA, from a 1.62 to 1.98 V input, over 0 to 85 C, on SKY130.

A continuous-time comparator compares VOUT with VREF. A controller clocked at 5 MHz moves a 16-unit thermometer-coded PMOS pass array one unit per clock, and 205 pF of MIM capacitance holds VOUT between clocks. Two more pass units follow the comparator directly, with no clock, and give the integrating register a proportional term. The register moves only when the comparator samples taken on the falling edge and on the previous rising edge agree, so the code holds while the proportional pair alone can carry the load.

```
 VREF ──►┌─────────────────────────┐ UP   ┌────────────────────────┐ GATE_N[15:0] ┌────────────────────┐
 VOUT ──►│ dilas_core              ├─────►│ dilas_ctrl             ├─────────────►│ dilas_pass         │
         │  dilas_comp  dilas_bias │      │  edge samples, hold    │ PROP_N[1:0]  │  16 array units    ├──► VOUT
         └─────────────────────────┘      │  shift register        ├─────────────►│  2 proportional    │
 CLK, RST_N, FORCE_EN, FORCE_CODE[4:0] ──►│  force mux, prop gate  ├──► CMP_OUT   └────────────────────┘
                                          └────────────────────────┘                 dilas_cap 205 pF ──┘
```

## Results

Every figure below comes from the schematic (blocks as hand-written transistors, the controller as the kit's standard-cell transistors), simulated in ngspice by `signoff sim signoff/dilas.toml BENCH --corner CORNER`. No layout exists yet. The figures at the other corners, and the rows still open, are in doc/results.rst and signoff/pending.

RESULTS_TABLE

## Use

Set up a fresh machine of this kind (Debian, with the SKY130 kit in `$PDK_ROOT`, ngspice, Yosys and the `signoff` tool installed), then build and test:

```
apt-get install -y make patch && python3 -m pip install pytest
make && make test && signoff run signoff/dilas.toml
```

`make` synthesises the controller into build/ctrl/dilas_ctrl.spice, `make test` runs the unit tests of the project's scripts, and `signoff run` runs every bench at every corner. `bash .ci/run` does all of it as CI does.

The project needs `signoff`, the sign-off tool installed on the machine, which judges the benches' figures against the specification's limits in signoff/dilas.limits.toml. Only a verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the list in signoff/pending.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | 1.62 to 1.98 V input, which also supplies the comparator, bias and controller |
| VSS | supply | ground |
| VOUT | output | 1.2 V, 10 to 200 uA, with the on-chip capacitor |
| VREF | input | 1.2 V reference |
| CLK | input | 5 MHz clock, VIN levels |
| RST_N | input | asynchronous active-low reset, released synchronously inside |
| FORCE_EN | input | test mode: the array follows FORCE_CODE, the register holds, the proportional units are off and CMP_OUT is enabled |
| FORCE_CODE[4:0] | input | number of array units on in test mode, 0 to 16 (larger values give 16) |
| CMP_OUT | output | comparator output (1 when VOUT is below VREF) in test mode, 0 otherwise |

## Contents

| Path | Contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit for each block, and dilas_top, which the benches include |
| rtl/dilas_ctrl.sv | the controller |
| scripts/ | Yosys script and netlist writer for the controller, and the figures that benches derive in Python |
| benches/ | ngspice decks, one for each row of the specification, and their shared test fixture |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, their cases, and the planted faults |
| doc/ | results, records, design review and design failures |
