# Channel: singular operating point from the return line

The first transient of the generated channel stopped in the operating point with "singular matrix: check nodes xch.xline.ret_far" and failed gmin and source stepping. The coupled line is built from one T element per leg and a third T element of 5 ohm that carries the even-mode return to ground. At DC every T element is only a port-to-port constraint, so the potential of the two return nodes is set by nothing, and the matrix has a null space.

The fix is a 1 Mohm resistor from the near return node to ground (`rpin` in benches/channel.sp). It adds no measurable loss, because the return line is 5 ohm. The failing run was /work/runs/channel/tran_check.sp before the resistor was added, and the same deck converged after it.
