Coarse step moves charge onto the header filter
===============================================

The coarse step switches the legs Nfdown and Nfup at their drains, so the
legs' gates stay on hold and the ring's current changes within a few ring
cycles. In the hand run of benches/ring_step.sp (tt, schematic, ivco ideal
at the bias block's 193 uA, hold free) the period read 2, 5, 10 and 25 ns
after each switching agrees within 0.01%, so the step settles well inside
the search's 64 ns count wait.

The step still moves a little charge onto hold. While stepdown is asserted
hold sits 0.15 mV higher, and while stepup is asserted 0.11 mV lower, and
it returns when the step is released. This is about 15 fC on Chold. When
Nswdown opens, Nfdown's drain rises to vdd and the leg goes from saturation
to zero drain voltage, so its gate charge changes, and the same happens in
reverse for Nfup. The shift is about 0.1% of the ring current and decays
with Rhold Chold (8 us at tt), which the loop follows, but the band search
reads it in its count. It is not fixed. A fix would keep each leg's drain
near vring when the leg is off, for example by steering its current into a
dummy load instead of opening its drain.
