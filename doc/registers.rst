Register map
============

The logic is programmed through a synchronous bus on CLK_REF. A write takes
``addr``, ``wdata`` and ``we`` on the rising CLK_REF edge, and ``rdata`` is a
combinational read of ``addr``. Reserved bits read as 0 and ignore writes, and
the addresses that are not listed read as 0. The registers leave reset on the
second CLK_REF edge after ``rst_n`` rises, so a write in those two cycles is lost.

After reset the sequencer starts on its own (ENABLE resets to 1) and runs
RESET, BAND, FREQ, INJECT, NULL and LOCK with N = 16, so software only has to
write DIVIDE for another ratio and poll STATUS for LOCKED.

=======  ===========  ======  ======  ======  ==============================================
Address  Name         Bits    Access  Reset   Meaning
=======  ===========  ======  ======  ======  ==============================================
0x0      CTRL         0       RW      1       ENABLE. Low holds the sequencer in IDLE. The
                                              sequencer leaves IDLE for RESET while ENABLE is
                                              set and MANUAL is clear, and it leaves FAIL
                                              only on a write of CTRL with ENABLE set.
0x0      CTRL         1       RW      1       BACKGROUND. The skew servo keeps running in
                                              LOCK with one skip in 256 reference cycles,
                                              and SKEW steps after 8 net reads of one sign.
0x0      CTRL         2       RW      1       RESTART. A loss of lock starts again from RESET.
0x0      CTRL         3       RW      0       MANUAL. BAND_SET, DAC_SET and SKEW_SET drive
                                              the band, DAC and SKEW outputs, and the
                                              sequencer is held in IDLE with the bias on and
                                              the divider running.
0x0      CTRL         4       RW      0       MANUAL_INJECT. INJ_EN in manual mode.
0x0      CTRL         5       RW      0       MANUAL_PUMP. CP_EN in manual mode.
0x1      DIVIDE       4:0     RW      16      N. A write outside 14 to 18 is refused and the
                                              register keeps its value. An accepted write
                                              while the sequencer runs (RESET to LOCK)
                                              starts again from RESET.
0x2      BAND_SET     3:0     RW      8       Band in manual mode.
0x3      DAC_SET      8:0     RW      96      DAC code in manual mode.
0x4      SKEW_SET     7:0     RW      128     SKEW code in manual mode, and the code that
                                              the null calibration starts from.
0x5      OS           4:0     RW      16      Latch offset trim, driven straight to OS[4:0].
0x6      STATUS       3:0     RO      0       Sequencer state (see below).
0x6      STATUS       4       RO      0       LOCKED, as on the ``locked`` output.
0x6      STATUS       5       RO      0       FAIL, as on the ``fail`` output.
0x6      STATUS       7:6     RO      0       Cause of FAIL: 1 band and DAC at a rail with the
                                              count off target, 2 DAC at a rail (at the end
                                              of FREQ with the count off target, or for 64
                                              cycles in INJECT or NULL), 3 SKEW at a rail.
0x6      STATUS       8       W1C     0       LOSS, sticky. Writing 1 clears it together
                                              with bits 12:9.
0x6      STATUS       9       RO      0       Loss by the running count sum (beyond ±2).
0x6      STATUS       10      RO      0       Loss by the accumulator resting on a rail for
                                              64 cycles.
0x6      STATUS       11      RO      0       Loss by CLK_REF stopping (CLK_DIV watchdog).
0x6      STATUS       12      RO      0       Loss by CLK_DIV stopping (CLK_REF watchdog).
0x7      BAND         3:0     RO      8       Band output.
0x8      DAC          8:0     RO      96      DAC output. From gear 2 it is the
                                              accumulator code plus the dither carry, so
                                              it toggles between two codes.
0x9      FRACTION     7:0     RO      128     Accumulator fraction below the DAC code.
0xA      SKEW         7:0     RO      128     SKEW output.
0xB      COUNT        9:0     RO      0       CLK_DIV count of the last finished window of
                                              the band or DAC search.
0xC      LOCK_TIME    15:0    RO      0       Reference cycles from the start of RESET to
                                              LOCKED, held once LOCKED is asserted and
                                              saturating at 0xFFFF.
=======  ===========  ======  ======  ======  ==============================================

The sequencer states read from STATUS[3:0] are:

=====  =======  ==============================================================
Code   State    Outputs
=====  =======  ==============================================================
0      IDLE     bias off, divider in reset, injection and charge pump off
1      RESET    bias on, RC held, band 8, DAC 96, divider in reset until 8 cycles
                before BAND
2      BAND     band search by counting, DAC 96
3      FREQ     DAC search by counting
4      INJECT   injection, charge pump and accumulator on, coarse gear
5      NULL     skew servo by skipped pulses, gears shifting down
6      LOCK     lock gain, LOCKED after 64 clean cycles
7      FAIL     injection and charge pump off, codes held
=====  =======  ==============================================================

For example, to run at N = 18 with the background servo off, write
0x0012 to DIVIDE and then 0x0005 to CTRL. The DIVIDE write restarts the
sequence, and STATUS reads 0x0016 once lock is declared (LOCK and LOCKED).
