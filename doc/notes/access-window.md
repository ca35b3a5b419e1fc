# Access figures had no measurement window

The access post took the clock reference as the last crossing of clka in a window that
ran to the end of the cycle, and required clka to end the window high. clka falls 3 ns
after its edge, so the post failed at every corner and no read clock-to-Q or write time
was printed.

The delay line of the measurement now takes the first crossing of the reference in the
window (the clock's rising edge) and the last crossing of each node, which must end the
window settled. The definition is the same at every corner: clka at 50% of the supply to
the last dout bit past 90% or 10% (read), or to the last node of the written word past 90%
or 10% (write). A test holds it to a clock pulse with a known answer of 1.9 ns and fails it
on the falling edge and on a reference that never moves.
