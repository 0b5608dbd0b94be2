* Second route for S11 of {{ cell }} ({{ view }}), model section {{ corner }} at {{ temp }} C:
* ngspice's own S-parameter analysis (.sp), no Zin arithmetic. Port 1 is a {{ rs }} ohm port
* source (portnum/z0: a source behind z0) on IN. .sp needs two ports: port 2 terminates a
* separate {{ rs }} ohm resistor joined to nothing else, so the LNA's output keeps the bench load
* alone (a port on OUT would load it with {{ rs }} ohm and move S11 through the feedback).
.lib {{ model_lib }} {{ corner }}
.include {{ dut }}

VDD vdd 0 dc {{ vdd }}
VP1 in 0 dc 0 ac 1 portnum 1 z0 {{ rs }}
XDUT in out vdd 0 {{ cell }}
CL out 0 {{ cload }}
VP2 term 0 dc 0 ac 0 portnum 2 z0 {{ rs }}
RTERM term 0 {{ rs }}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
option temp={{ temp }}
sp lin {{ npts }} {{ f_lo }} {{ f_hi }}
let s11re = real(S_1_1)
let s11im = imag(S_1_1)
wrdata {{ rundir }}/sp.txt s11re s11im
quit
.endc
.end
