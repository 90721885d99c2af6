Design review
=============

The plan was reviewed before any design work by reviewers who had no part
in it and who were given only the requirements and the plan. They worked
concrete cases through it by hand and reported the faults below, each with
its failing case. The plan was then fixed. The last column gives the result
of the covering run where one exists. Every figure in it is from the
schematic, from the runs named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 24 20 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
     - Result
RESULTS_TABLE
