* Independent bench deck (bench/ind): {title}
* One instance of the extracted cell, its own supply; every table point is
* one step of the .control block below (alter the sources and the load, run,
* measure). A template: indep.py fills the {{braced}} fields.
* gmin: the bench's own (indep.toml [sim] gmin); leakage is checked not to move with it.
.lib {model} {process}
.temp {temp}
.option nomod
.option gmin={gmin}
.option {options}
.include {netlist}
VDD vd 0 {vdd}
XDUT {dut_nodes} {cell}
{input_sources}
{load_caps}
.control
set num_threads=1
* values in full: the energy window's end is substituted into measures
set numdgt=12
