CI time
=======

CI must end within 60 minutes on a machine with two cores. The figures below
come from ``bash .ci/run`` on a clean clone with an empty ``HOME``, run on
2026-12-20 under ``taskset -c 0,1`` so that it had two of the machine's cores.
The first two steps and the total are the times that ``.ci/run`` prints. The
split of ``make test`` into its parts was timed apart, in the same work tree and
on the same two cores, with ``/usr/bin/time``.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Step
     - Time
     - Budget
   * - Install system packages and check the tools
     - 5 s
     - 3 min
   * - Create ``.venv`` and install the package from PyPI, building pydsm
     - 90 s
     - (part of the install budget)
   * - pytest (311 tests)
     - 25 s
     - 5 min
   * - Layouts and netlists (``make views``)
     - 2 s
     - 4 min
   * - Structure check (``make check-structure``)
     - 0.4 s
     - (part of the layout budget)
   * - ``signoff run signoff/primitives.toml``, with its four faults
     - 35 s
     - 6 min
   * - Junction comparison (``make check-junctions``)
     - 0.3 s
     - (part of the signoff budget)
   * - Total
     - 157 s
     - 60 min

``make contact-study`` is not part of CI. It signs off six variants of the MOS
test cells and took 14 s on all eight cores of the same machine.

The Debian package lists were already cached on that machine, so a machine
that has to fetch them will take longer on the first step. The OTA, integrator
and LDO sign-offs do not exist yet. Their time is to be measured on the first
extracted OTA with ``signoff sim``, which is listed in ``signoff/pending`` as
``veralo:ci_time:ota``.
