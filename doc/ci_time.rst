CI time
=======

CI must end within 60 minutes on a machine with two cores. The figures below
come from ``bash .ci/run`` on a clean clone with an empty ``HOME``, run on
2026-12-20 under ``taskset -c 0,1`` so that it had two of the machine's cores,
after the integrator chain was added to the loop model (18 test cells). The step times are
those that ``.ci/run`` prints, and the pytest time is pytest's own. The parts of
``make test`` after pytest were not timed apart in this run.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Step
     - Time
     - Budget
   * - Install system packages and check the tools
     - 4 s
     - 3 min
   * - Create ``.venv`` and install the package from PyPI, building pydsm
     - 87 s
     - (part of the install budget)
   * - ``make test``
     - 91 s
     - 15 min
   * - of which pytest (487 tests and 1 listed miss)
     - 41 s
     - 5 min
   * - of which layouts and netlists, the structure check, ``signoff run
       signoff/primitives.toml`` with its four faults, and the junction
       comparison
     - 50 s
     - 10 min
   * - Total
     - 182 s
     - 60 min

``make contact-study`` is not part of CI. It signs off six variants of the MOS
test cells and took 14 s on all eight cores of the same machine.

The Debian package lists were already cached on that machine, so a machine
that has to fetch them will take longer on the first step. The OTA, integrator
and LDO sign-offs do not exist yet. Their time is to be measured on the first
extracted OTA with ``signoff sim``, which is listed in ``signoff/pending`` as
``veralo:ci_time:ota``.
