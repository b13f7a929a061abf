# The held operating point lost the serialiser's state

## Symptom
The lane bench reads the settled VOD and common mode from two operating points of the whole slice, with every data pin held at one and then at zero and ck held low. With `.nodeset` on the 18 latch nodes alone (the ten registers' slave latches, d_even, d_odd and the load counter in state 000), the op with the data at zero still read d_even at 1.800 V and the same legs as with the data at one (far end 1.0839 and 0.7169 V). ngspice reported dynamic gmin stepping and 301 iterations. This was the deck `held_0.sp` of the lane run at tt on commit b8e4869 (`signoff sim signoff/lane.toml lane --corner tt`), with its `.nodeset` lines cut to those 18 nodes and run alone with the run's `.spiceinit`. Raising `itl1` to 1000 did not help.

## Cause
With the clock stopped, every latch of the serialiser has two operating points. The direct Newton iteration of the whole slice does not converge from a partial `.nodeset` (nor from none), so ngspice falls back to gmin stepping. That solve does not hold the nodesets, and the latches settle wherever the circuit's small asymmetries put them.

## Fix
Each polarity is now solved in two ngspice sessions of its own. The first holds the same 18 nodes with `.ic` through the operating point of a 2 ps transient, because ngspice holds `.ic` nodes through that whole solution, gmin stepping included. It then writes every node with `wrnodev`. The second session sets `.nodeset` on all 542 nodes and runs a plain `op`, which converges directly in 8 to 10 iterations with the state kept. The bench fails unless d_even sits within 10 % of the supply at the held bit, the two polarities give opposite far-end signs within 2 % of each other in size, and the data held at one reads positive, as the lane locks on.
