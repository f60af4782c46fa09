=================
Primitive library
=================

Every block of the extractor and the modulator is assembled from a few
primitives in ``liroot.layout``. Each one is a Python file that checks its
parameters, writes Magic Tcl through the writer in ``liroot.layout.magic``
(kit devices through Magic's sky130 generators, our own wiring, taps and
rings), and carries a layout check that reads the GDS Magic writes. The
checks confirm what extraction cannot see: dummies at the ends of matched
rows, common centroids, and guard rings that are closed and tied to their
nets. A bad parameter is an error before Magic runs, and a missing or
unreadable GDS is a failure of the check.

``make layouts`` builds every sample cell into ``build/gds`` with its
schematic and a manifest of what its checks expect, and draws a picture of
each into ``build/pictures``. ``make check-layout`` runs the checks on every
built cell, and ``python3 -m liroot.layout.check build --cell CELL`` prints the
figures they read from one cell. A GDS without its manifest, a manifest that is
not JSON or lacks ``cell``, ``rings`` or ``checks``, a manifest naming a check
module that does not exist, and a build with no cells each fail the run with a
message saying so. Each sample cell is in the sign-off configuration, so DRC, LVS and
extraction are proven for every primitive on its own. Units of matched devices
are instances named ``DEVICE_INDEX`` (``DUMMY_INDEX`` for dummies), which
Magic writes into the GDS as property 61, so a check groups them by name and
takes their places from the GDS.

.. include:: primitives/guard.rst

.. include:: primitives/mirror.rst

.. include:: primitives/pair.rst

.. include:: primitives/resistor.rst

.. include:: primitives/mimcap.rst

.. include:: primitives/logic.rst

.. include:: primitives/unit_array.rst
