Layout rule checks
==================

Two of the kit's layout rules are measured by a script of the project as well as by the kit's own
DRC deck. The script reads a GDS file, flattens the top cell and checks latch-up tie distance (LU.b)
and the space beside wide metal lines. The rules are taken from the SG13G2 layout rules of the kit,
sections 7.2 (Latch-up), 5.16 (Metal1), 5.17 (Metal2 to Metal5) and 5.25 (TopMetal2).

.. list-table::
   :header-rows: 1
   :widths: 22 20 40 18

   * - Rule
     - Layers
     - Condition
     - Limit
   * - LU.b
     - N+ active outside NWell
     - every part lies within reach of a substrate tie
     - 20 um
   * - wide space
     - Metal1
     - line wider than 0.3 um, parallel run above 1 um
     - 0.22 um
   * - wide space
     - Metal2 to Metal5
     - line wider than 0.39 um, parallel run above 1 um
     - 0.24 um
   * - very wide space
     - Metal1 to Metal5
     - line wider than 10 um, parallel run above 10 um
     - 0.6 um
   * - wide space
     - TopMetal2
     - line wider than 5 um, parallel run above 50 um
     - 5 um

N+ active is Activ without pSD and without nSD:block. A substrate tie is Activ under pSD. Only the
parts outside NWell count for either. Only drawing shapes are checked, so fill is ignored. The GDS layer
numbers are read from the kit's KLayout layer properties when the script starts.

Running the checks
------------------

You run the script with the project's Python, which must provide the ``klayout`` module, and with
``PDK_ROOT`` pointing at the kit::

   $PYTHON_EXE tools/layout_rules.py LAYOUT.gds --cell CELL

Without ``--cell`` the layout must hold exactly one top cell. Progress goes to standard error.

Results
-------

Every violation is printed on its own line with its box in um, followed by one count per rule and
layer and the total.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Result
     - Meaning
   * - ``layout_rules.lu_b_violations``
     - pieces of N+ active farther than 20 um from every substrate tie
   * - ``layout_rules.wide_space_metal1_violations`` (also ``metal2`` to ``metal5``)
     - spaces below 0.22 um (0.24 um) beside a wide line
   * - ``layout_rules.very_wide_space_metal1_violations`` (also ``metal2`` to ``metal5``)
     - spaces below 0.6 um beside a line wider than 10 um
   * - ``layout_rules.wide_space_topmetal2_violations``
     - spaces below 5 um beside a TopMetal2 line wider than 5 um
   * - ``layout_rules.violations``
     - sum of the counts above

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Exit status
     - Meaning
   * - 0
     - every check ran and found no violation
   * - 1
     - every check ran and at least one violation was found
   * - 2
     - a check could not run: the file is missing, unreadable or not GDS, the cell is not found, or
       the kit gives no layer number for a needed layer. No count is printed.

Differences from the kit's deck
-------------------------------

The script follows the rule text where the kit's deck is more lenient:

* LU.b flags every part of an N+ area beyond 20 um. The deck flags an N+ area only when no part of
  it comes within reach, and it grows the ties as an octagon, which reaches up to 8 % farther on
  some diagonals. The script uses a 64-sided polygon inside the 20 um circle.
* The deck leaves PWell:block out of the p-well for LU.b. The script checks every N+ area outside
  NWell.
* The deck measures the wide-line spaces with shielding, so two wide lines side by side and a notch
  in a wide line are not flagged. The script measures without shielding. On Metal1 it can then
  flag a line that lies 0.52 um to 0.6 um away behind a nearer line, against the 0.6 um rule.
* The deck checks the TopMetal2 rule only among its recommended rules and skips inductor areas.
  The script always checks it.

Note that nBuLay and ThickGateOx are not used by either, so N+ active in an isolated p-well or under
thick oxide is checked like any other.
