* Which device is slow in each skewed model section (tests/test_skew_sections.py): the drain
* current of nfet and pfet_01v8_lvt, W = {{ w_um }} L = {{ l_um }} um, |Vgs| = {{ vgs_v }} V,
* |Vds| = {{ vds_v }} V, {{ temp_c }} C, under each section in turn, in one ngspice start: every
* section is its own circuit, built with circbyline. circbyline lowercases its line, so the kit's
* model library (under sky130A) is reached through the lowercase link `{{ models }}` in the run folder.
R0 idle 0 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{%- for section in sections %}
circbyline * {{ section }}
circbyline .lib {{ models }}/sky130.lib.spice {{ section }}
circbyline VGN gn 0 dc {{ vgs_v }}
circbyline VDN dn 0 dc {{ vds_v }}
circbyline XMN dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt L={{ l_um }} W={{ w_um }}
circbyline VGP gp 0 dc {{ -vgs_v }}
circbyline VDP dp 0 dc {{ -vds_v }}
circbyline XMP dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt L={{ l_um }} W={{ w_um }}
circbyline .end
option temp={{ temp_c }}
op
let nfet = -i(VDN)
let pfet = i(VDP)
wrdata id_{{ section }}.txt nfet pfet
{%- endfor %}
quit
.endc
.end
