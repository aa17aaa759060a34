Bypass steps one clock longer than documented
=============================================

The wake-up page ended the deep step on the 9th rising clock edge after pd falls and the
partial step on the 17th. The sequencer bench held those edges and reported 678 failed
checks on rtl/seq.sv, which lowers fast on the 10th edge and partial on the 18th and
gates the clock after the 18th. All of them come from the edge count, because the bench
reports no failure when its edges are set to 10 and 18. The transistor-level sequencer agrees with
the RTL. In the wakeup deck at tt (CI run of 6e4dc37, release at 200 ns, first clock
edge at 210 ns) fast falls at 570.9 ns and partial at 890.9 ns.

Cause
-----

The counter is held cleared until the second synchroniser flop is set on edge 2, so it
first counts on edge 3. It compares against DEEP_CYCLES - 1 and PARTIAL_CYCLES - 1,
which ends each step one edge after the documented one. The idle state used to come from
an event simulation of the gate netlist in the project's own netlister. That simulation
reported partial falling on edge 17, and the wakeup deck took bypass_edges = 17 from it,
so the two phase runs ended the partial step 40 ns (16 bits) after the intended extremes
of the PRBS7 running average.

Fix
---

bypass_edges now comes from an Icarus run of the RTL (tb/seq_idle_tb.sv), which gives
18, so the phase runs end the partial step where intended. The wakeup bench was run at
tt with signoff sim on the tree of a5158f9 with the Yosys netlist, once with each value.

.. list-table:: Wake-up time at tt in ns
   :header-rows: 1

   * - Run
     - bypass_edges = 17
     - bypass_edges = 18
   * - released at 200 ns
     - 264.764
     - 264.764
   * - average highest
     - 237.264
     - 272.264
   * - average lowest
     - 344.764
     - 257.264

With 17 the figures equal those of the CI run of 6e4dc37, so the change of netlister
alone moves nothing. The lowest-average run that ended the partial step one clock late
(344.764 ns) is slower than both phase runs that end it where intended, so the extremes
of the running average are not always the worst phase.

The RTL is kept and the wake-up page and the bench's reference model now give edges 10
and 18 (360 to 400 ns and 680 to 720 ns after pd falls). Every wake-up run at transistor
level so far, and the choice of the counts, was made with those edges. The sequencer bench
then reports no failure.
