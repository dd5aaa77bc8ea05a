Second review of the plan
=========================

A second reading of the plan and the specification raised five cases. Each was checked
against the design as built, with the shortest simulation that shows it where one serves.
The ones that held are entered here with what was done about them.

Unseen points on the diagonal
-----------------------------

Constraint tables share one slew grid on both axes. The two unseen points of the first
plan lay on the diagonal (first interval in both axes, last interval in both axes), where
bilinear interpolation gives the mean of the four corners whatever the order of the axes,
so a table written with data and clock slew exchanged passed the check unchanged.

The points now lie off the diagonal: the middle of the first data-slew interval with the
middle of the last clock-slew interval, and the reverse. The case is kept as the planted
fault ``transposed_table`` in ``signoff/udlex.toml``, which writes the setup table of a
rising D edge of ``sg13g2_dfrbp_1`` transposed and must fail the cell's verify row. The
test ``verify::math::tests`` checks that a transposed table differs at both points.

Scan-enable constraints measured for one captured value
-------------------------------------------------------

A rising SCE edge captures SCD in place of D, and the cell must meet setup and hold both
when it switches from D=0 to SCD=1 and from D=1 to SCD=0, while Liberty holds one
``rise_constraint``. The scan cells are not built yet. Their description must give both
side settings for each SCE edge, the fit must write the larger constraint at each point,
and the verify bench must search both settings and judge against the larger one. The case
stands under ``constraints:all-pins`` and the scan-cell rows of the pending list.

Refined grids moved the accuracy check
--------------------------------------

The first plan added grid points where the two unseen points missed, which moved those
points into ever narrower end intervals and left the inner intervals unchecked. This held:
on the 5 by 5 grid of the plan, 13 of the 48 interval middles of ``sg13g2_dfrbp_1`` that
were searched missed the allowed error, most of them in inner intervals that the two-point
check never visits.

``make lib`` now runs ``udlex verify --intervals`` after each full characterisation, which
searches the middle of every interval pair of every constraint table, like and unlike
slews alike. A table that misses anywhere must stand on the pending list as an ``arc:``
row with its measured error and is left out of the written library. CI keeps the
two-point check. The grid is the plan's 5 by 5 grid with every interval halved, and the
tables of a falling D edge take one more point at 0.55 ns in each axis, which the check
showed to be needed. Each table's grid is set in its cell description.

Planted faults without cached measurements
------------------------------------------

The fit-stage faults refit ``sg13g2_dfrbp_1`` from its cached measurements. While
``sg13g2_dfrbp_1`` is the CI sample these exist in every CI run. Once the sample moves to
``sg13g2_dlhq_1`` they will not, and a fault would refit nothing. The faults that are built
(``setup_hold_exchanged``, ``data_edges_swapped``, ``transposed_table``) therefore name the
sample cell, and when the sample changes they must move to the new sample cell in the same
change. The pass-device fault is not built yet and stands on the pending list.

Templates of the same name with other indices
---------------------------------------------

``udlex merge`` refuses two libraries that define a template of the same name with other
contents, after converting both to the first file's units, and names both files. A table
that holds only ``values`` can then never be read against another file's indices.
``udlex replace`` carries each table's template with it instead. When the target library
has a template of that name with other contents, the template is added under the next free
suffix (``delay_2x2_2``) and the moved tables are renamed to it, so the target's own tables
keep their template. ``replace`` also applies the threshold, derate and operating-condition
refusals of ``merge``. The case is kept as ``tests/cases/edit/template_clash.lib``, whose
``delay_2x2`` has slews of 0.05 and 1 ns against 0.01 and 0.1 ns in ``flops_ns.lib``.
The tests ``edit_merge::merge_refuses_a_template_of_the_same_name_with_other_indices`` and
``edit_replace::replace_carries_a_template_of_the_same_name_with_other_indices`` hold it,
the second by reading OpenSTA's own copy of the replaced table.
