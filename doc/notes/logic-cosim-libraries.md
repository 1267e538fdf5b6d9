# d_cosim libraries built by vlnggen

Four faults of the stock d_cosim path in ngspice 45 showed up while the sequencer and the stimulus were
brought into one deck. Each has a fix in the build or the wrappers, so no deck needs to work around it.

## Library name
vlnggen names its library after the first argument that ends in `.v`. With SystemVerilog sources only, it
wrote a hidden file `.so` and a folder `_obj_dir`. The Makefile now passes the top through a link named
after the library (`boas_seq.v`, `stim_offset.v`), which Verilator reads as SystemVerilog all the same.

## Two libraries in one process
d_cosim opens each library with `RTLD_GLOBAL`, and vlnggen links it with every symbol exported. Both
libraries define the class `Vlng`, so the second one ran the first one's model code. A test with two
counters, one counting up and one down, showed the same count on both. The Makefile links the objects
again with a version script that exports `Cosim_setup` alone, after which each library runs its own model.

## The irreversible parameter
Two d_cosim instances with the same `irreversible` number (the default is 1 for both) crashed ngspice with a
segmentation fault after the warning "Duplicate value 1 in cm_irreversible()". The sequencer uses 1 and the
stimulus 2. Any further d_cosim instance in a deck needs a number of its own.

## State that outlives a run
The shim keeps the last value of every output bit in static memory, and that memory is not cleared when a
deck runs a second transient. An output that ended the first run high and starts the second run high sends
no event, so its node stays at the initial low. In a two-run deck the sequencer's RST stayed low for the
whole second run. The sequencer's wrapper now holds every output low until the first CLK edge, which clears
the memory before the real values appear, and every output of the stimulus starts low. The same static
memory is shared by every instance of one library, so a deck with several channels will need one copy of the
library for each channel.

## Port width
The shim moves bits with `1 << i` on an `int`, so a port wider than 32 bits is read wrongly, and Verilator's
wide ports do not compile in it. The stimulus has 89 output bits, which leave in three vectors of 25 to 32
bits. Verilator lists the ports of one C type in declaration order, and the build checks that order in the
generated `outputs.h`.
