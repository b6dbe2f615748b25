.. ============================================================================
.. design_review.rst   Faults found in the plan, their fixes and checks
.. ============================================================================

=====================
Okabias design review
=====================

1. Scope
========

The plan was reviewed before design work by readers who had no part in it
and worked concrete cases through it by hand. A second reading of the plan
and the specification followed later. Each fault below is stated as the case
that fails, with its severity, the fix taken, the testbench or run that
covers it, and its state in the latest run. Testbench names refer to
signoff/okabias.toml, and every figure is from the schematic.

2. First review
===============

The first review reported these faults.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 24 20 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
FIRST_ROWS

3. Second review
================

The second reading reported these cases.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 24 20 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
SECOND_ROWS
