# Single keep sink left the keeper leaking at ff_hot

With the keep sink as one long device on vbl and the keep sense device at 0.7 of its current, as with the stack it replaced, keep_sense idled at 60 mV at ff_hot instead of 43 mV. keep_gate then sat 24 mV under vdd, and the amplifier drew 52.5 nA at ff_hot against 46 nA with the stacks. The keeper also entered the loop at rest, which put the ff_hot phase margin 4 degrees above its value with the weaker keep sense device below. The single device carries less than the stack at the few tens of millivolts where keep_sense idles.

The keep sense device is now 0.6 of its sink (7 um). keep_sense idles at 43, 33 and 48 mV at tt, ss_cold and ff_hot, close to the 39, 33 and 43 mV of the stacks, and the amplifier draws 18.3, 12.2 and 47.1 nA. The weaker keeper lets det fall further in an over-trimmed frame, which costs 0.6 to 0.9 us of recovery at every corner.
