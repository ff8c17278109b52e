Second review of the plan
=========================

Cases found by reading the plan (the architecture and the specification), each checked here by the
shortest simulation that shows it. Only the cases that held for the plan as written are entered.

1. EN falling just before CLKOUT rises
--------------------------------------

:Where: div2 (EN latch and the asynchronous reset); the modes bench.
:Case: The plan's EN latch is transparent for the whole of CLKOUT's low time, up to CLKOUT's rising
       edge itself. EN falling a nanosecond before the CK edge that raises CLKOUT then resets the
       divider just after CLKOUT has started to rise, and the converter gets a pulse of a few
       nanoseconds where half a period is due. A modes bench that tries EN's fall at eight phases
       125 ns apart can miss a window a few nanoseconds wide.
:Held: Yes, for the plan as written ("a latch transparent while CLKOUT is low").
:Status: Handled in the circuit. The latch in ip/div2.spice is open only while the master and the
         slave both read 0 (GB = NAND(MB, CB), CB taken from the CLKOUT pin), so it shuts when CK
         falls and the master loads a 1, half a CK period before CLKOUT can rise, and opens again
         only after CLKOUT has fallen. ENQ low resets both latches; the ring parks with CK high.
:Row: ``enfall_pulse`` and ``enfall_quiet`` in signoff/loutick.toml (benches/enfall.sp): div2
      alone at CK 8 MHz, EN's fall placed -2, -1, -0.5, 0, +0.5 and +1 ns from the CK rise that
      raises CLKOUT; the shortest high pulse after EN's fall, times f, must be at least 0.45, and
      CLKOUT must stay under 10% of VDD after its last pulse. The eight-phase sweep of the modes bench
      is not built yet and is listed in signoff/pending.
