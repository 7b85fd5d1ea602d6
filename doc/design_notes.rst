Design notes
============

Each note is a failure met while the converter was built, with its cause and
the fix that went in. Figures come from the schematic unless a note says
otherwise.

Sequencer
---------

Named-field struct constants
   Icarus rejected the named-field struct constants of the first sequencer.
   The control word is now built as a concatenation.

Indexed writes inside a function
   Icarus crashed on writes to one bit of a struct field inside a function.
   The schedule function builds plain vectors and packs them at the end.

Unknown-value check on wide vectors
   ``$isunknown`` in Icarus 13 returned 1 on a fully known vector wider than
   32 bits, so the testbench counts X and Z bits in a loop.

Held value changed inside a conversion
   The first d_cosim deck changed its held test value at cycle 28, inside
   conversion 1, and read codes 108, 31, 124 and 3. The changes now fall at
   16m + 18 cycles, between conversions.

Delay figures in the wrong unit
   The first d_cosim deck printed its ``_ns`` figures in seconds. They are now
   scaled to ns.
