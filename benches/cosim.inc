* Solver settings of the decks that run the logic in d_cosim

* ngspice cuts trtol from its usual 7 to 1 in any deck with XSPICE 'A' devices unless xtrtol
* sets it, and with that and abstol at 1 pA the staircase at ss_cold outran its 40 minutes in
* CI. trtol 2 and abstol 100 pA gave the same codes as before in the staircase at every corner
* and in the sine at tt; the first 0.62 us of the staircase at ss_cold took 100 s in place of
* 218 s. trtol 3 and 7 stopped on "timestep too small" in the sine or the staircase.
.options abstol=1e-10

.control
set num_threads=1
set xtrtol=2
.endc
