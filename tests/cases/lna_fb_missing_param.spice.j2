* a netlist template that asks for a parameter the cell's params do not have
.subckt {{ cell }} IN OUT VDD VSS
XMN OUT G VSS VSS {{ devices.mn.model }} w={{ devices.mn.w }} l={{ devices.mn.l }} nf={{ devices.mn.fingers }}
.ends {{ cell }}
