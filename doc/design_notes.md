# Design notes

Each entry is a failure met while designing, with its cause and its fix. Figures are from schematic runs at the corner named.

## bias_ref

- **Header on in power-down.** The first buffer chain gave the header gate the inverse of PD, so the header conducted in PD and 169 uA flowed into the VDDA pull-down at tt. The chain was reordered so that PD reaches the header gate through two inversions.
- **Model check failure at ss.** A pfet_01v8 of W = 0.42 um and L = 20 um stopped ngspice at ss with "Pclm is not positive". The start-up pull-up is now two devices of L = 8 um in series.
- **Header leakage.** The 40 um header at L = 0.15 um leaked 1.7 uA at fast_hot. At L = 0.5 um it leaks 15 pA for each 20 um device, and two such devices drop 18 mV at 60 uA at slow_cold.
- **Logic leakage.** Minimum-length inverters leaked about 100 nA in PD at fast_hot. Every logic device of the macro now has L = 0.5 um, which brings bias_ref to 0.3 nA there.
- **Supply detector threshold.** The first divider tripped at 1.61 V at slow_cold, with no margin below the 1.62 V supply. The tap ratio was raised, and the detector now trips at 1.26 V (tt) and 1.51 V (slow_cold). At fast_hot it trips at 0.89 V, as soon as the reference itself runs, because the comparator's pull-up is a copy of the reference current. This is low, and the start-up bench's 1 ms ramp shows whether the core still comes up after a kick at that supply.
