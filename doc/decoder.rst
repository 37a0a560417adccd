Decoder
=======

The latch word records which reference pulses the input pulse overlapped (Katic et al., section 3). A latch
that fired reads 0. An input pulse overlaps either one reference pulse or two neighbouring ones, so the 16
latches carry 32 levels:

- a word with no zero decodes to 0;
- a single zero at latch k decodes to 2k+1;
- zeros at latches k and k-1 decode to 2k;
- every other word raises the flag and gives code 0.

Words are written with latch 15 on the left, so ``1111111111111110`` is a single zero at latch 0 and
decodes to 1. Latch 15 sees the earliest reference pulse, so a high input discharges latches near the left
end. The decoder is not part of the macro. It serves the time-domain model and the benches.

Views
-----

========================================  ==========================================================================
view                                      contents
========================================  ==========================================================================
gibladder.converter.decoder               ``decode`` for one word (a 16-character string or an integer with bit k
                                          for latch k), ``decode_words`` for a numpy integer array
verilog/decoder.v                         behavioural module, ``word[15:0]`` in, ``code[4:0]`` and ``flag`` out
verilog/decoder_tb.v                      Icarus testbench that prints every word with its code and flag
``python3 -m gibladder decode W...``      code and flag of each word given on the command line
========================================  ==========================================================================

A string of another length or with characters other than 0 and 1, or an integer outside 0 to 65535,
raises ValueError, and any other type raises TypeError. The Verilog module gives an unknown code and flag
for a word with an unknown or floating bit.

Check
-----

``python3 -m gibladder.converter.decoder_check`` runs in ``make test``. It decodes all 65,536 words with the
scalar form and compares them with the rule written from the codes' side (the one word of each code), with the
vectorised form and with the Icarus run of verilog/decoder_tb.v, word by word in code and flag. It also
confirms that exactly 32 words decode without the flag, one for each code. A missing tool or source, a failed
compile and an Icarus output that is truncated, out of order or garbled fail the check. The planted fault
decoder_tap_swap swaps latches 6 and 7 in gibladder.converter.decoder and makes six words differ.

Valid words
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 20 14

   * - Code
     - Word
     - Zeros at latches
   * - 0
     - ``1111111111111111``
     - none
   * - 1
     - ``1111111111111110``
     - 0
   * - 2
     - ``1111111111111100``
     - 1, 0
   * - 3
     - ``1111111111111101``
     - 1
   * - 4
     - ``1111111111111001``
     - 2, 1
   * - 5
     - ``1111111111111011``
     - 2
   * - 6
     - ``1111111111110011``
     - 3, 2
   * - 7
     - ``1111111111110111``
     - 3
   * - 8
     - ``1111111111100111``
     - 4, 3
   * - 9
     - ``1111111111101111``
     - 4
   * - 10
     - ``1111111111001111``
     - 5, 4
   * - 11
     - ``1111111111011111``
     - 5
   * - 12
     - ``1111111110011111``
     - 6, 5
   * - 13
     - ``1111111110111111``
     - 6
   * - 14
     - ``1111111100111111``
     - 7, 6
   * - 15
     - ``1111111101111111``
     - 7
   * - 16
     - ``1111111001111111``
     - 8, 7
   * - 17
     - ``1111111011111111``
     - 8
   * - 18
     - ``1111110011111111``
     - 9, 8
   * - 19
     - ``1111110111111111``
     - 9
   * - 20
     - ``1111100111111111``
     - 10, 9
   * - 21
     - ``1111101111111111``
     - 10
   * - 22
     - ``1111001111111111``
     - 11, 10
   * - 23
     - ``1111011111111111``
     - 11
   * - 24
     - ``1110011111111111``
     - 12, 11
   * - 25
     - ``1110111111111111``
     - 12
   * - 26
     - ``1100111111111111``
     - 13, 12
   * - 27
     - ``1101111111111111``
     - 13
   * - 28
     - ``1001111111111111``
     - 14, 13
   * - 29
     - ``1011111111111111``
     - 14
   * - 30
     - ``0011111111111111``
     - 15, 14
   * - 31
     - ``0111111111111111``
     - 15
