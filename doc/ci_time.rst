CI time
=======

CI must end within 60 minutes on a machine with two cores. The figures below
come from ``bash .ci/run`` on a clean clone with an empty ``HOME``, run on
2026-12-20 under ``taskset -c 0,1`` so that it had two of the machine's cores,
after the OTA sizing was added (18 test cells, the gm/ID tables and the sizes
check). Other jobs shared the machine's remaining cores during this run. The step times are
those that ``.ci/run`` prints, and the pytest time is pytest's own. The parts of
``make test`` after pytest were not timed apart in this run, except the
faults check, whose time signoff prints.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Step
     - Time
     - Budget
   * - Install system packages and check the tools
     - 3 s
     - 3 min
   * - Create ``.venv`` and install the package from PyPI, building pydsm
     - 65 s
     - (part of the install budget)
   * - ``make check-sizes`` (gm/ID tables and the sizes comparison)
     - 17 s
     - (part of the 4 min for tables, sizing, layouts and netlists)
   * - ``make test``
     - 165 s
     - 15 min
   * - of which pytest (569 tests and 1 listed miss)
     - 40 s
     - 5 min
   * - of which the tables and sizes again, layouts and netlists, the
       structure check, ``signoff run signoff/primitives.toml`` with its four
       faults (82 s of it), and the junction comparison
     - 125 s
     - 10 min
   * - Total
     - 250 s
     - 60 min

``make contact-study`` is not part of CI. It signs off six variants of the MOS
test cells and took 14 s on all eight cores of the same machine.

The Debian package lists were already cached on that machine, so a machine
that has to fetch them will take longer on the first step. The OTA's signoff configuration, the integrator and the LDO do not exist yet.
``make ota-runs`` (the OTA benches at 27 combinations and its two studies) is
not part of CI. Their time is to be measured on the first
extracted OTA with ``signoff sim``, which is listed in ``signoff/pending`` as
``veralo:ci_time:ota``.
