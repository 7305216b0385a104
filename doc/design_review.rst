.. ==============================================================================
.. design_review.rst
.. Cases of the second review of the plan
.. ==============================================================================

====================================
Wakel Second Review Cases
====================================

1. Cases
========

A second reading of the plan and the specification raised six cases, none of them simulated.
Each held for the plan, and each concerns a part that is not built yet.
Its rule is therefore written into the reason of that part's open item in signoff/pending, where it stays until the part is built and the case is run as a row of the project's own configuration.
The cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 45 20

   * - Case
     - Failing case, in brief
     - Rule for the part
     - Open item
   * - 1
     - The tile's amplifiers can be enabled before the bit lines reach 150 mV, and every row still passes.
     - The pattern bench measures each amplifier's input differential at sense enable on every read and counts a correct-sign differential under 150 mV as an error, in ``make crossings`` too.
     - wakel_array:spec:pattern
   * - 2
     - No block latches address, data or write enable, so an address that changes after the clock edge opens a second word line during a write.
     - wakel_control latches address, write data and write enable at the rising clock edge and holds read data until the next access. The pattern bench changes its inputs right after the stated hold time.
     - build:cell:wakel_control
   * - 3
     - A write-then-read pattern can hide a half-select flip and a failed precharge.
     - The pattern writes all four words before reading any, then repeats with inverted data, and orders the accesses so that every read follows opposite data on the bit lines and data lines.
     - wakel_array:spec:pattern
   * - 4
     - An access in standby or during wake-up is not blocked, and no wake-up time is defined.
     - Word-line and write enables are gated off in standby and until the virtual ground has recovered. The wake-up time is published, and the standby bench attempts an access in standby and reads at exactly the wake-up time.
     - wakel_array:spec:retention, build:cell:wakel_control
   * - 5
     - The 64x4 tile and its 4:1 mux have no functional simulation.
     - The 64x4 tile is a cell of its own. The column benches run through the 4:1 mux, and the pattern bench runs on the extracted variant, with open items until met.
     - build:cell:wakel_column_mux4
   * - 6
     - The Liberty timing has no bench behind it, and the pattern row has no clock period.
     - A tile bench measures setup, hold, clock-to-output and minimum period at tt, ss and ff. The Liberty is generated from it, and the pattern row runs at the Liberty's minimum period.
     - build:view:liberty_tt, build:view:liberty_ss, build:view:liberty_ff
