Bring-up code failures
======================

Figures in these notes come from the bring-up cases, the C code against the RTL with the loop model
around it.

Loss clear read back too early
------------------------------

The first ``msc_take_loss`` read STATUS back right after the clear, and with CLK_DIV held stopped in
LOCK and RESTART clear it returned ``MSC_OK`` instead of ``MSC_ERROR_LOSS_ACTIVE``. In LOCK every loss
also clears the lock detector, so the CLK_DIV watchdog fires for one cycle in every 5 rather than
continuously, and a read two cycles after the clear can fall between two events. The read now comes
8 cycles after the clear, which always spans the next event, and ``loss_held`` gets
``MSC_ERROR_LOSS_ACTIVE`` with the CLK_DIV cause.
