Design review
=============

The plan was reviewed before any circuit existed, and again later from the specification and the plan
alone. Each finding below was worked through on a concrete case. The table gives the failing case, its
severity, the fix (or the reason for none) and the run that covers it. Results are from the schematic
at the typical corner unless the line says otherwise; the runs are named by bench, and every bench is
run by ``signoff`` at the typical, slow and fast corners.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run and result
REVIEW_ROWS
