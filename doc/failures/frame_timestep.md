# Long frames stop with timestep too small

Whole-pixel frames of this cut stop with "timestep too small" deep into an acquisition, with
no error before and no pattern in the counts that precede the stop:

| Run | Step limit | Stop | Node named by ngspice |
|---|---|---|---|
| frame at ff_hot, before the last bias filter and DAC changes | 2 ns | 68.2 us, during a pulse, after 551 counts | det |
| frame at ff_hot | 2 ns | 36.8 us | xpix.vbp |
| frame at ff_hot | 1.5 ns | 32.2 us | vrefh |
| frame at ss_cold | 2 ns | 53.6 us | cause unrecorded |
| frame at ss_cold | 1.5 ns | 55.8 us | cause unrecorded |
| input_cap at tt, 15 pF, 500 nA | 2 ns | 49.3 us | cause unrecorded |

The frame at tt and at ss_cold ran to the read-out on the circuit before the last changes. A
rerun of the same deck stops at the same instant, so the stop is deterministic.
The core bench, which runs the same integrator, comparator and reset path without the DAC
and the logic, runs about 25 pulses a current at every corner without a failure, so the stop
is rare in count but certain over a frame of several hundred counts at some corners. The
frame bench starts a second run with a 1.5 ns step limit beside the first and takes the first
that reaches the read-out, which did not help at ff_hot.

Not fixed yet. The node named moves between runs, so the next step is to save the last
nanoseconds before a stop and find which device's model stops converging.
