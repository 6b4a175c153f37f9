Groups of parallel instances in mismatch runs
=============================================

The bias mirrors, the ring's main source and the fine DAC's unit cells are built of equal parallel
instances, so that their threshold offsets average. The netlists simulate each such group as one device
of the group's total fins, with the same nodes, model and length. Its offset is drawn with
10 mV / √k, the mean of k independent offsets. This reading of the mismatch condition is the plan's
(Managed-sampling-clock architecture, sections "Population of dies" and "Conventions"). By Pelgrom's
law it is the same as one device of k times the area.

A group is declared in the comment beside its device, which ``msc/mismatch.py`` reads. For example, the
ring's main source is written as

.. code-block:: spice

   Nsrc VTOP VBP VDD VDD pmos_lvt l=40n nfin=1800 $ group of 20 instances of 90 fins, offset drawn with sigma/sqrt(20), ...

The mismatch code checks that the count is a whole number of at least 2, that the square root is
taken of the same count, and that count times fins equals nfin. A comment that mentions a group in any
other form fails the run. The draws keep their order, one value for each transistor statement in the
netlist, so a netlist without groups gets exactly the values that it got before.

The DAC's unit cell is a source into its own node and a switch from that node to VTOP. The cells of one
bit form one pair of the total fins through one node, and both devices say ``each on its own UNIT8``
(for bit 8). That node's wire capacitor is the sum of the cells' wires, 0.15 fF each.

==========  ===============================================  =========  =========  ==========
Block       Device                                           Instances  Fins each  Total fins
==========  ===============================================  =========  =========  ==========
msc_bias    Nref                                             2          1          2
msc_bias    Npg, Nload, Nout, Nmn1, Nmn2, Nmp1 (each)        8          1          8
msc_ring    Nsrc                                             20         90         1800
msc_fdac    Nsrc6, Nsw6 (bit 6)                              2          24, 8      48, 16
msc_fdac    Nsrc7, Nsw7 (bit 7)                              4          24, 8      96, 32
msc_fdac    Nsrc8, Nsw8 (bit 8)                              8          24, 8      192, 64
==========  ===============================================  =========  =========  ==========

With the groups the ten cells held 371 transistor statements instead of 455, with the charge pump's
mirrors still written out as four instances each. The charge pump's mirrors have since become groups of
four as well (``spice/msc_chargepump.sp``), the ring's plate ties added twelve transistors and the
replica stages' plate ties 36, so the cells now hold 404.

Split netlist
-------------

``mismatch.split`` writes a netlist back into its instances, with nfin divided by the count and, for
the DAC, one copy of the internal node for each cell, with its share of the wire capacitor. Its
instances declare no group, so each is drawn with the full 10 mV. The split of the present netlists
gives back the devices, fins and capacitors of the netlists before grouping, with other names for the
DAC's bit 5 devices and internal nodes.

``mismatch.paired`` draws one die both ways. The split die is drawn as above, and each group of the
grouped die gets the mean of its own instances' values. The two dies then differ only in how the
offsets are spread over the instances, which is what the grouping leaves out. Near weak inversion the
mean current of k devices with spread offsets is not the current of one device at their mean offset.

Check against the split netlist
-------------------------------

``make mismatch-groups`` runs ``msc.mismatch_groups`` at tt. It measures the ring's free-running
frequency on the full top level, as ``msc.blocks.ring_frequency`` does, with injection and pump off, at
band 5 and band 10 with DAC code 256. Every device of the ten cells carries mismatch, for seeds 1 to 8.
Each die is run on the grouped netlist (drawn by ``mismatch.apply``), on the split netlist (drawn the
same way) and as the paired grouped die. The nominal die runs grouped and split, and the target fails
if they differ by more than 0.1%. The check is outside CI.

The figures below come from one run of ``make mismatch-groups`` on 2026-12-24, transistor schematic
in ngspice 45, tt corner, two runs at a time.

Nominal die, no mismatch:

=================  ==============  ============  =========
Setting            Grouped (GHz)   Split (GHz)   Shift (%)
=================  ==============  ============  =========
band 5, code 256   6.48858         6.48872       -0.0022
band 10, code 256  5.11135         5.11146       -0.0022
=================  ==============  ============  =========

Population of seeds 1 to 8, mean and one-sigma spread (n − 1):

=================  ========================  ========================  ========================
Setting            Grouped (GHz)             Split (GHz)               Paired grouped (GHz)
=================  ========================  ========================  ========================
band 5, code 256   6.299 ± 0.693 (11.0%)     6.836 ± 0.712 (10.4%)     6.818 ± 0.693 (10.2%)
band 10, code 256  4.958 ± 0.556 (11.2%)     5.393 ± 0.576 (10.7%)     5.379 ± 0.561 (10.4%)
=================  ========================  ========================  ========================

=================  ================================  ======================================
Setting            Mean shift, grouped − split (%)   Paired shift, mean ± sigma of seeds (%)
=================  ================================  ======================================
band 5, code 256   -7.85                             -0.24 ± 0.77
band 10, code 256  -8.06                             -0.24 ± 0.79
=================  ================================  ======================================

The grouped and split populations are drawn independently, so with eight dies of about 10.5% spread
each mean carries a standard error near 3.7%, and their difference near 5.3%. The mean shift of about
-8% is therefore within 1.5 standard errors of zero. Seeds 3 and 4 give most of it, with a slow
grouped die (4.76 GHz at band 5) and a fast split die (8.40 GHz). The spreads agree within the 27%
relative error of a sigma from eight dies.

The paired dies take the sampling noise out. On the same offsets the grouped die runs 0.24% slower than
the split die on average, with a standard error of 0.27% over the eight seeds. The shift that
weak-inversion averaging adds is thus below half a percent, against a spread of 10 to 11%, and the
paired dies' spread is within 0.3 percentage points of the split dies'.

In the same run each ring deck cost 17.2 CPU s grouped (371 transistors) and 19.7 CPU s split (455
transistors), and 18.4 CPU s for the paired dies on the grouped netlist. The machine was shared with
other runs, so the saving of 10 to 15% a deck is only an estimate.

Groups in sign-off runs
-----------------------

A group is declared in the comment beside its device, and the netlist that sign-off hands a bench
(``SIGNOFF_NETLIST``) is written without comments. Until commit 574751e every grouped device of a
sign-off run therefore drew the full 10 mV instead of 10 mV over the square root of its count, while
the runs outside sign-off (``make population``, ``make duty-population``, ``python -m msc.loop``, this
study) read the project's own cells and drew the groups right. The clean-clone CI run of 0b3e42e shows
the size of it. Seed 3 at ff_cold gave the ring's main source (a group of 20) an offset of 16.95 mV
where 3.79 mV was due, its ring ran about 20% faster than the nominal die at every band, and no band
and DAC code put it on 6.4 GHz. The groups of the bias, the fine DAC and the charge pump drew too much
in the buffer bench's dies in the same way. ``msc/mismatch.py`` now also knows every group by its cell
and device name from the cell's own file under ``spice/``, so the bare netlist draws exactly what the
commented one does (``tests/test_mismatch.py``), and a device whose fins no longer match its declared
group stops the bench. Every population figure of a CI run before 574751e carries the larger draws of
the grouped devices, the figures of the runs outside sign-off do not.
