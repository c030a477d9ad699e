Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
Each finding below is a case that fails in the plan as first written, worked through by hand with the
kit's figures. A second reading of the plan and the specification added DR-13 to DR-16. The plan carries
every fix, and the last column names the test or run that covers each case. Results are those of the
run named in the README's results table, from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
RESULTS_ROWS
