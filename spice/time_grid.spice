* ------------------------------------------------------------------------------
* time_grid.spice: time points every 20 ns for 3 us
* ------------------------------------------------------------------------------
* The edges of a triangle train are breakpoints, so a transient with a coarse
* largest step still takes a point every 20 ns over a shaped pulse's rise and
* peak from `at`. With 0.5 us steps and no grid, the 25,000 e peak read 1%
* high (overload bench, tt); with the grid it agrees with 20 ns steps to 0.02%.

.subckt time_grid vss at=0
V1 g vss pulse(0 1 {at} 20n 20n 1n 41n 75)
R1 g vss 1meg
.ends
