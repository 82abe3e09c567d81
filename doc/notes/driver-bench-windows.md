# Driver bench measurement windows

The first driver bench counted crossings from time zero (rise=8, fall=8). At the slow corner that gave a gate fall time of -307 ps, because the gate was still falling from the previous cycle when the count started and the 90 % and 10 % crossings came from different cycles. Cases where the gate never reached 90 % of VDDD gave 10-90 % rise times of more than 500 ps instead of a failure.

Every target crossing is now searched from the source edge that causes it (td at the source's 50 % point, 6 periods in), so a rise and its fall always belong to the same carrier cycle. Each measured value is first set to 999, and the bench stops with an error if one still holds it after the meas, because a failed meas keeps its old value. A gate that never reaches 90 % of VDDD now fails the run.

Supply currents are averaged over whole carrier periods, from 6 to 12 periods after the first edge (2.55 to 5.0 ns), so displacement currents cancel and the held driver has settled.
