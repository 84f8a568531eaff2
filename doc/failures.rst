============================
elevon-spot design failures
============================

1 Failures and fixes
====================

Each failure met while designing is kept here with its cause and its fix.
Figures name the run that showed them; all come from the schematic unless
stated.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Where
     - Cause
     - Fix
   * - shift bench
     - A comparison written with '>' inside the bench's control block wrote
       a file instead of comparing, so the running maximum over the light
       levels never moved.
     - The comparisons use 'gt' and 'lt'.
