=====================================
bhanose design review of the plan
=====================================

1 Findings
==========

The plan was reviewed before design work by reviewers who had no part in it and
worked concrete cases through it by hand. A second review of the plan later added
case S1. The table below lists each failing case, its severity, the fix taken
into the plan and the test or run that covers it, with its status in the present
design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
STATUS_ROWS
