* SETTLED READS
* Loose truncation error, with steps of up to 100 ns in the deck's transient, because the figures
* are read where the circuit has settled. Against the default and 10 ns steps they moved by under
* 0.1 mV at tt.
.option trtol=20
