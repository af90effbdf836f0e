# Two Verilator libraries crashed ngspice

The first cold-start deck loaded the logic's d_cosim library and a second one for the ring divider, both built by vlnggen. ngspice stopped with a segmentation fault (exit -11) before the first time step, after a warning about a duplicate value in cm_irreversible() for the divider instance. Either library alone ran.

The divider is now a plain module (model/tether_divider.sv) inside the model's own wrapper (model/tether_model_cosim.sv), which holds tether_ctrl and the divider in one library with one input and one output vector of 17 and 28 bits.
