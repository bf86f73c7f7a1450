LMS running through a reference outage
======================================

The LMS runs on ``div_clk``, which keeps running from the free ring when the
reference stops. The sequencer's ``lms_run`` lives on ``ref_clk``, so its
``div_clk`` copy stays high through an outage.

Cause
-----

With the reference stopped, ``ref_d`` stops too and the sampler's ``early``
bit is frozen at its last value. The LMS kept updating on that bit. Its
running mean of early reached 1/64 of 0 or 1 after about 900 updates, and
4096 more updates on that one-sided mean set cal_fail, which only enable
clears. The LMS updates on a quarter of the edges, so that is about 80 us
into the outage. The weights also walked for as long as the outage lasted.

The logic bench's 120 us outage at tt, N = 23 + 19661/65536, run with the
LMS before this change, read ``loss_of_lock,ref_lost,cal_fail`` at the end of
the outage and ``lock,cal_fail`` after relock (settled error 0.61 ps), so a
part that relocked cleanly reported a failed calibration. The bench's older
outage lasted 4 us and could not see it.

Fix
---

Updates pause while ``ref_lost`` is set. ``ref_lost`` comes from the watchdog
on ``div_clk``, so it reaches the LMS without a crossing. The warm-up and the
counters are not cleared, so the LMS carries on from its weights once the
reference returns.

The same case with the fix reads ``loss_of_lock,ref_lost`` at the end of the
outage and ``lock`` after relock, settled error 0.50 ps (logic bench,
``build/dev/l14_logic``, edge model).
