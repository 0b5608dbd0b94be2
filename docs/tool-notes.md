# Tool facts found while building the lna_fb spine (issue 2)
Additions to `../shared/kit-notes.md`, measured here.
- ngspice `.control`: `wrdata op_$t.txt` reads a variable `t.txt`; write `op_{$t}.txt`. After `reset` in a loop the noise plots are not always `noise1`/`noise2`: right after `noise`, `setplot previous` is the spectral-density plot.
- ngspice `option temp=$t` must come AFTER `reset` (reset restores the deck's options).
- PyYAML reads `1.0e9` as a string (YAML 1.1 wants `1.0e+9`); `zaslimlna/yamlio.py` loads with a YAML 1.2 float resolver.
- The KLayout `sky130A_mr.drc` has no licon-to-gate spacing rule (Magic's licon.11); a contact moved toward a gate is caught by KLayout only once it touches the poly (licon.5).
- Schematic FETs without ad/as/pd/ps have no junction caps in ngspice; the extracted netlist has them. On lna_fb at TT, 0.9 GHz (pre 17.3 dB gain / -12.1 dB S11, post 16.0 / -9.7): the extracted devices alone (wiring caps stripped) give 16.9 / -11.2, so junctions cost about 0.4 dB gain and 1 dB S11, the wiring caps (IN-VSS 155 fF under the CIN bottom plate, ~80 fF on OUT, ~60 fF on G) the rest.
- Magic reports ~0.85 pF IN-G beside the 20 pF MiM (met4 strap over the plate): harmless, in parallel with CIN.
