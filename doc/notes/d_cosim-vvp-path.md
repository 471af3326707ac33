# d_cosim and the path of the .vvp file

ngspice lowers the case of every string in the `sim_args` of a d_cosim model, so a .vvp file whose path holds a capital letter is not found. A relative path is resolved from the working directory of the ngspice process, not from the folder of the deck. When the file cannot be opened, ngspice prints `Unable to open input file` and goes on with every FSM output held at 0, so the run looks normal until DONE never rises.

Give the .vvp an absolute path in lower case, or run ngspice from the folder that the relative path assumes, and make each bench fail when DONE has not risen. Note also that the d_cosim outputs read 0 (CODE = 0) until the first CLK edge, and take their reset values from that edge on.
