Bring-up code
=============

The bring-up code takes the logic from reset to lock through the register map
(see "Register map"). It is a small C99 library, ``sw/msc_bringup.h`` and
``sw/msc_bringup.c``, that never touches a bus itself. The caller hands it three
functions in a ``msc_bus`` struct, and every register access goes through them,
so the same code runs behind a board's bus bridge and, through a ctypes shim,
against the RTL in simulation.

``make bringup-code`` builds ``build/sw/libmsc_bringup.so`` with
``gcc -std=c99 -O2 -Wall -Wextra -Werror -fPIC``. The library keeps no state of
its own between calls.

Register access
---------------

=========  ===============================================  ===========================================
Member     Signature                                        Meaning
=========  ===============================================  ===========================================
context    ``void *``                                       passed back to every function unchanged
read       ``int (*)(void *, unsigned, uint16_t *)``        reads one register into the pointer
write      ``int (*)(void *, unsigned, uint16_t)``          writes one register
wait       ``int (*)(void *, unsigned)``                    lets the given number of CLK_REF cycles pass
=========  ===============================================  ===========================================

Each function returns 0 on success. Anything else ends the API call at once
with ``MSC_ERROR_BUS``, and no further access is made.

Start-up
--------

A normal start at N = 18 with the background servo off is four calls:

.. code-block:: c

   msc_error error = msc_reset(&bus);
   if (error == MSC_OK)
       error = msc_set_divide(&bus, 18);
   if (error == MSC_OK)
       error = msc_start(&bus, false, true);
   if (error == MSC_OK)
       error = msc_wait_locked(&bus, 100, 16);
   if (error != MSC_OK)
       printf("no lock: %s, cause %u\n", msc_error_name(error), msc_fail_cause(error));

On the bus this is the register map's own example with a reset in front. The
reset writes 0 to CTRL, which holds the sequencer in IDLE from any state, FAIL
included. It then writes every other writable register back to its reset value
(DIVIDE 16, BAND_SET 8, DAC_SET 96, SKEW_SET 128, OS 16) and writes 0x0100 to
STATUS to clear LOSS. Every register write is read back. The DIVIDE write lands
in IDLE, so it does not restart anything, and the start writes 0x0005 to CTRL,
which moves the sequencer from IDLE to RESET. The reset is needed because
ENABLE resets to 1 and the sequencer runs on its own after ``rst_n``, and a CTRL
write with ENABLE set starts a new sequence only from IDLE or FAIL.

The poll reads STATUS up to 100 times, 16 cycles apart, and stops on LOCKED or
FAIL. A read takes two reference cycles in the testbench, so this bound covers
about 1800 cycles against the 1200-cycle lock budget. The OS trim, when a die has
one, is written after the reset and before the start with
``msc_set_offset_trim``.

API
---

===============================================  =========================================================
Function                                         What it does
===============================================  =========================================================
``msc_reset(bus)``                               CTRL to 0, checks IDLE in STATUS, other writable
                                                 registers to their reset values, clears LOSS
``msc_set_divide(bus, n)``                       writes DIVIDE and reads it back, refuses N outside 14 to
                                                 18 with no bus access
``msc_set_offset_trim(bus, trim)``               writes OS (0 to 31) and reads it back
``msc_start(bus, background, restart_on_loss)``  writes CTRL with ENABLE and the two bits, checks that the
                                                 sequencer left IDLE
``msc_wait_locked(bus, max_polls, interval)``    polls STATUS until LOCKED, FAIL or the poll bound
``msc_read_status(bus, &status)``                STATUS decoded: state, LOCKED, FAIL, cause, LOSS and its
                                                 causes
``msc_read_codes(bus, &codes)``                  BAND, DAC, FRACTION, SKEW, COUNT and LOCK_TIME
``msc_take_loss(bus, &causes)``                  the loss causes (0 when LOSS is clear), then clears LOSS
                                                 and reads it again 8 cycles later
``msc_set_background(bus, on)``                  read-modify-write of CTRL bit 1, safe in lock
``msc_set_manual(bus, &manual)``                 BAND_SET, DAC_SET, SKEW_SET, then CTRL with MANUAL,
                                                 MANUAL_INJECT and MANUAL_PUMP and ENABLE low
``msc_error_name(error)``                        the code's name, or "unknown"
``msc_fail_cause(error)``                        the STATUS[7:6] cause carried by a FAIL code, else 0
===============================================  =========================================================

The loss causes are STATUS[12:9] shifted down, so bit 0 is the count sum, bit 1
the accumulator rail, bit 2 CLK_REF stopping and bit 3 CLK_DIV stopping. The
clear is checked 8 cycles later because in LOCK the detector is cleared on every
loss, so the CLK_DIV watchdog fires again only every 5 cycles while the clock
stays stopped. Manual mode drops ENABLE, so leaving it is a reset and a start.

Error codes
-----------

=============================  =====  ==================================================================
Code                           Value  Meaning
=============================  =====  ==================================================================
``MSC_OK``                     0      done
``MSC_ERROR_ARGUMENT``         1      a null bus, bus function or result pointer, or no poll allowed
``MSC_ERROR_BUS``              2      a bus function reported a failed access
``MSC_ERROR_DIVIDE_RANGE``     3      N outside 14 to 18, DIVIDE was not written
``MSC_ERROR_CODE_RANGE``       4      a manual code or the trim wider than its field, nothing written
``MSC_ERROR_READBACK``         5      a register read back differs from the value written
``MSC_ERROR_STATE``            6      STATUS shows the wrong state after a reset, start or manual write
``MSC_ERROR_TIMEOUT``          7      the poll bound was reached with neither LOCKED nor FAIL
``MSC_ERROR_LOSS_ACTIVE``      8      LOSS was set again after the clear, so the loss goes on
``MSC_ERROR_FAIL``             16     FAIL with cause 0, which the logic never sets
``MSC_ERROR_FAIL_BAND_RAIL``   17     FAIL, cause 1: band and DAC at a rail with the count off target
``MSC_ERROR_FAIL_DAC_RAIL``    18     FAIL, cause 2: DAC at a rail
``MSC_ERROR_FAIL_SKEW_RAIL``   19     FAIL, cause 3: SKEW at a rail
=============================  =====  ==================================================================

A FAIL code is ``MSC_ERROR_FAIL`` plus the cause, so the cause bits travel with
the code. After FAIL, ``msc_start`` starts the sequence again from RESET.

Python shim
-----------

``sw/msc_bringup.py`` loads the library (from ``build/sw``, or from
``$MSC_BRINGUP_LIBRARY``) and wraps every call for a Python bus object with
``read(address)``, ``write(address, value)`` and ``wait(cycles)``:

.. code-block:: python

   bringup = Bringup(bus)
   assert bringup.reset() == Error.OK
   error, codes = bringup.read_codes()

A bus method that raises ``BusError`` gives ``Error.BUS``. Any other exception
ends the C call with a bus error as well and is then raised again by the shim,
so a simulator fault never passes for a result.

Tests against the RTL
---------------------

The tests run the C code against ``msc_logic`` in Icarus with the loop model
closing both loops, on the logic bench's harness (see "Logic bench"). Each case
calls the library from a cocotb bridge thread (``cocotb.task.bridge``), and each
bus function resumes a coroutine (``cocotb.task.resume``) that drives exactly
one bus cycle on the harness. A read or a write takes two reference periods,
and ``wait`` runs the harness for the given number of periods. The model only
moves while the C code accesses the bus or waits, so every register access is
one step of the closed loop.

Every read made by the C code is compared with a view of its own, taken at the
moment ``rdata`` was sampled:

=======================  ===========================================================
Register                 Compared with
=======================  ===========================================================
CTRL to OS               the last write to it that the registers took, else the
                         reset value
STATUS[5:0]              the internal ``state`` and the ``locked`` and ``fail`` outputs
BAND, DAC, SKEW          the ``band``, ``dac`` and ``skew`` outputs
FRACTION, COUNT          the internal ``fraction`` and ``last_count``
LOCK_TIME                the internal ``lock_time``, and in ``start_up`` the bench's
                         own count of periods from RESET to LOCKED
=======================  ===========================================================

===========================  ===================================================================
Case                         What it runs
===========================  ===================================================================
error_names                  every code's name and cause, and every call without a bus or a
                             result pointer, with no bus access
write_lost_after_reset       a DIVIDE write on the edge after ``rst_n`` rises is lost, giving
                             READBACK, and the next one is taken
start_up                     reset, N = 13, 19 and 48 and trim 32 refused with no access, trim
                             19 on the OS output, N = 18, a 4-poll wait that times out, lock,
                             18 ring cycles a period, the codes, LOCK_TIME against the bench,
                             and skips counted over 768 cycles with the background bit on and
                             off
manual_mode                  band 16, DAC 512 and SKEW 256 refused, two sets of manual codes on
                             the outputs with INJ_EN and CP_EN, IDLE, and a reset back to the
                             reset codes
unreachable_slow, _fast      the logic bench's cases where calibration cannot succeed, FAIL and
                             its cause through the error code, a start out of FAIL, a reset
skew_rail                    the logic bench's null beyond the SKEW bank, cause 3
frequency_jump               the ring runs 10% faster from the start of FREQ, cause 2
loss_restart, loss_held      CLK_DIV stopped for 16 cycles in lock, with RESTART set and clear,
                             the flag read while stopped and 64 cycles after, then cleared,
                             then lock again
bus_faults                   a failed access, and STATUS[3:0] stuck at LOCK or IDLE, between the
                             C code and the bus
coverage                     every register read and matched, every writable register written,
                             every error code but ``MSC_ERROR_FAIL`` returned
===========================  ===================================================================

``MSC_ERROR_BUS`` and ``MSC_ERROR_STATE`` cannot come from the RTL, so only
``bus_faults`` produces them, through a wrapper that fails one access or forces
the state field. ``MSC_ERROR_FAIL`` with cause 0 is named and decoded in
``error_names`` but never returned. A loss by CLK_REF stopping is not run through
the C code, because with CLK_REF stopped the bus is stopped too.

The cases run with ``make bringup-code-test`` (part of ``make test``), which
builds the library and runs ``build/venv/bin/python tests/bringup/run.py``.
Output goes to ``build/run/bringup_code``, and ``MSC_BRINGUP_CASES=name,...``
runs a subset. A case that is missing, skipped or failed, or a missing library,
makes the target fail.

Results
-------

The run of 2026-12-24 (``make bringup-code-test``) passed all 12 cases in 7.0 CPU
seconds, simulator included. Its figures come from the model around the RTL, at the tt ring table.

===================  ===============  ==========================================
Case                 Figure           Value
===================  ===============  ==========================================
start_up             lock             1019 cycles from the CTRL write to LOCKED
start_up             LOCK_TIME        1016, equal to the bench's count
start_up             codes in lock    band 3, DAC 223, SKEW 127, COUNT 288
start_up             skips            3 with BACKGROUND on, 0 with it off
unreachable_slow     FAIL             cause 1, band 0, DAC 511
unreachable_fast     FAIL             cause 1, band 15, DAC 0
skew_rail            FAIL             cause 3, SKEW 255
frequency_jump       FAIL             cause 2, band 5, DAC 0
loss_restart         causes           0x8 while stopped, then LOCKED again
                                      1024 cycles after the stop
loss_held            causes           0x8, clear refused while stopped, LOCKED
                                      again 97 cycles after the stop
===================  ===============  ==========================================
