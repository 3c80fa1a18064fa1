# Noatally

Noatally is an analog photon-counting pixel for SPAD image sensors on SKY130.
Every avalanche fires a one-shot, which steers a continuously running,
cascoded current sink into the storage node for a fixed time. That removes one
charge packet of about 0.8 fC from a 200 fF MIM capacitor reset to VDD, a step
of about 4 mV, and 128 counts span about 0.5 V. A source follower with a
select switch reads the storage node onto the column, which a 5 uA current
source with power-down loads. An injection transistor pulls the SPAD node down
as an avalanche does, so a burst of injected pulses measures each pixel's gain
on the tester.

The packet is ratiometric. The one-shot's width is set by a current I_PW
discharging a MIM delay capacitor C_D, and the steered current is I_DIS, so
Q = (I_DIS / I_PW) C_D dV. The array bias generator derives VPW and VDIS from
one reference current, and the step depends on a current ratio and a
capacitor rather than on the absolute current or the mobility.

## Block diagram

```
        VQ
        |
 VQB -[Mq]                            VDD      RST_N -[Mrst]- VDD
        |                              |                |
 SPAD --+--[Mcl]-- DET --[detector]--[sharp]--[latch, starved delay]--> PULSE, PULSE_B
   |    |  gate VDD    restorer           VPW, C_D 40 fF
 VNEG  [Minj] INJ                                        STORE --+-- C_S 200 fF -- VSS
        |                                                         |
       VSS        PULSE_B -> [Mcas_vdd] -- VDD                    |
                  PULSE   -> [Mcas_store] ------------------------+
                        both on TAIL = drain of [Mdis] (VDIS)

 STORE -> [Msf] -> [Msel, SEL] -> COL --+-- 2 pF column
                                        +-- [colload: PD, VBN]
```

| Cell | File | Function |
|---|---|---|
| frontend | cells/frontend.spice | Passive quench (Mq), native clamp (Mcl) to DET, injection device (Minj) |
| oneshot | cells/oneshot.spice | Detector with restorer, sharp stage, latch and starved delay on C_D |
| sink | cells/sink.spice | Mdis and the two steering cascodes with their gate drivers on VCAS |
| storage | cells/storage.spice | C_S and the thick-oxide reset PMOS |
| follower | cells/follower.spice | Source follower and select switch |
| colload | cells/colload.spice | Column current source with power-down, one per column |
| pixel | cells/pixel.spice | The five pixel blocks wired together |
| burst | rtl/burst.sv | Injection burst generator (first cut) |

## Pins

| Pin | Kind | Level | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| VQ | supply | equal to VDD | quench supply |
| SPAD | analog | VQ - 1.2 V to VQ | SPAD cathode |
| VQB | bias | about 1.1 V below VQ | quench current near 10 uA |
| VPW, VDIS | bias | NMOS gate levels | from one reference, I_DIS / I_PW = 1/45 |
| VCAS | bias | about 1.2 V at tt | cascode gate high level |
| INJ | logic in | 1.8 V | from the burst generator through a row driver |
| RST_N, SEL | logic in | 1.8 V | RST_N resets while low |
| COL | analog out | about 0.5 to 1.5 V | |
| PD, VBN | column logic in, bias | | PD high powers the column source down |

PD acts on the column source only, and the pixel keeps counting while PD is
high. The array bias generator's own standby input grounds VDIS alone. VPW
stays biased in standby, so an avalanche there still ends its pulse.

## Results

RESULTS_TABLE

## Set-up and use

The project needs the `signoff` command, which is installed on the machine and
is the project's sign-off. Only a run whose last line reads SIGNOFF PASS is
signed off. It also needs ngspice, Icarus Verilog, Python 3 with pip, make and
the sky130A kit under PDK_ROOT.

On a fresh machine, one command runs the main job, the pixel's count bench at
tt, and prints its figures:

    make count

and one runs the tests:

    make test

Both install the Python packages that they need. `make bench BENCH=hold
CORNER=ff_hot` runs any bench at one corner, and `make signoff` runs the whole
sign-off (CI runs `.ci/run`, which runs the tests, then `signoff run` on each
configuration in signoff/, then prints signoff/pending).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block |
| benches | ngspice decks, the SPAD bench model, the array bias generator, the INJ driver |
| rtl | the burst generator |
| noatally | measurement code (step, INL, settling) used by the benches |
| tests | pytest cases on synthetic waveforms in tests/cases |
| signoff | the sign-off configuration, its locked limits and the pending list |
| doc | design review table and design notes |
