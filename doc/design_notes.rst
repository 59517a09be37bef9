Design notes
============

Each note records a failure met while building albite, with its cause and the fix that is now in the design.

SAR logic and co-simulation
---------------------------

Output bits above 31 read wrongly
   The first wrapper had one 47-bit output port. In ngspice, bits 46 to 32 came back as copies of bits 14 to 0, because ngspice's Verilator shim tests output bits with a 32-bit integer mask. The outputs are now split into two ports of 15 and 32 bits.

Net order of a d_cosim port
   The shim lists each port's bits from its most significant bit down, so the first net of a port's list is its top bit and not bit 0. Every ``d_cosim`` instance in the project lists the nets from bit 46 down to bit 0, and the smoke test checks every level bit against the switching rule.

Port layout check
   vlnggen writes a 32-bit port without its size field (``VL_DATA(,out_low,31,0)``), which failed the first check of the generated layout. The shim does not use that field, and the rule now expects that exact text.

Codes read while changing
   The first smoke test read the data word as valid rose and got 359, 511 and 749. Data and valid leave the same registers on the same edge, so the word was still changing at that point. The benches now read the word in the middle of the valid pulse.

A comparison in an ngspice expression
   ``>`` inside a ``let`` is taken as an output redirection and wrote a stray file. ngspice decks in the project use ``gt``.

Constant selects in a combinational block
   Icarus refused constant bit selects of the level vector inside ``always_comb`` with a "sorry" message. The result word is now built by a continuous assignment.
