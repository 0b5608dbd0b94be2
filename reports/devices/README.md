# Device data: gm/Id tables and channel-noise gamma

The tables (`params/devices/<device>_<L>_<corner><temp>.csv`: Vgs, Id/W, gm/Id, gm/gds, fT, Vdsat) come from a DC sweep of one reference device, W = 10 um in two 5 um fingers at |Vds| = 0.6 V (benches/device_table.spice.j2). gamma (`params/devices/gamma.yaml`, table in `gamma.md`) comes from a `.noise` bench of the same device whose drain current is sensed by a noiseless CCVS, at gm/Id = 5 to 20 S/A (benches/device_gamma.spice.j2). Both cover nfet_01v8_lvt and pfet_01v8_lvt at L = 0.35 and 0.7 um and the 9 corner-temperatures of spec/lna.yaml.
Regenerate with `make gamma devices` (FORM=full, the default). CI runs `make gamma devices FORM=short` (typical, 27 C) into build/devices/short/, and tests/test_devices.py and tests/test_gamma.py fail if the committed data differ from that run by more than 1%.
