* Settled start-up at slow_cold as a hint for the operating point. Without it
* the operating points at slow_cold needed source stepping after both gmin
* methods had failed, and the extracted function run stopped on a too small
* time step in its first picosecond.
.nodeset v(xdut.xlna.xref.pgate)=0.444 v(xdut.xlna.xref.ngate)=0.677 v(xdut.xlna.xref.ncas)=0.774
+ v(xdut.xlna.xref.pcas)=0.324 v(xdut.xlna.vcas)=1.03 v(xdut.xlna.iref)=0.674 v(xdut.xlna.vsteer)=1.03
