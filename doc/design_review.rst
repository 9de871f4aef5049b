Design review: cases of the second reading
==========================================

Four cases found in a second reading of the plan and the specification, each in short, with
what was run and what became of it. The project's review table names the row or pending
item that covers each, next to the first review's findings DR1-DR10.

1. Off C0 plates float and keep a memory
----------------------------------------

An off bit's bottom plate floats on its switch junctions. A bit cleared while V_C is high (the
SAR clearing a trial bit) leaves that plate charged; the charge leaks away over microseconds to
milliseconds, and the junction capacitance it sets moves the frequency after calibration.

Held. The rc_memory bench clears bit 6 with V_C at 0.41 V (tt) and compares V_C in the next
frames with a copy that never had the bit: 3757 ppm at tt without ties. Fix: every off plate is
tied to VSS in each PHI_DSCH (a small NMOS per bit in sibtick_c0, counted in C_p), and the code
is taken in only during PHI_DSCH. Row ``c0_memory`` (at most 100 ppm) runs at every corner.

2. The REF_CLK watchdog can discard a finished calibration
----------------------------------------------------------

A watchdog that is not limited to the search returns the default code when REF_CLK stops after
DONE; a REF_CLK that starts late finds the watchdog fired and no search started.

Held for the plan. The SAR is not built yet; its rule is written into the pending item for it:
the watchdog acts only while DONE is low, the search restarts from the MSB when REF_CLK returns,
and after DONE REF_CLK is ignored and CODE held. The logic bench must show both orders.

3. EN falling during the search can leave a wrong code with DONE high
---------------------------------------------------------------------

A count window cut short by EN clears a bit that should stay set, and the search finishes 22%
off with DONE high.

Held for the plan. Not built yet; rule in the pending item: EN falling while DONE is low aborts
the search, and when EN rises the search restarts from the MSB after lock; CODE is held across
EN only after DONE. The logic bench must include it.

4. Drift and supply at a code the corner never uses
---------------------------------------------------

At the typical code a slow part runs near 25 MHz and a fast one near 43 MHz; trimmed, they run at
32 MHz near codes 35 and 437, where the off-state junction share of C0, with its own TC, differs.

Held, smaller than estimated. The c0 bench at tt gives C moving +0.29% at code 0, +0.13% at the
typical code and -0.01% at code 511 from 27 to 125 C: 0.12-0.16% between a trimmed and a typical
part, against the 0.2-0.4% estimated. Fix: the drift and supply decks first find the code that
gives 32 MHz at the corner and hold it through their sweep.
