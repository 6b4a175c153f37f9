/* Bring-up of the managed sampling clock through its register map */

#ifndef MSC_BRINGUP_H
#define MSC_BRINGUP_H

#include <stdbool.h>
#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* register addresses */
enum msc_register {
    MSC_CTRL = 0x0,
    MSC_DIVIDE = 0x1,
    MSC_BAND_SET = 0x2,
    MSC_DAC_SET = 0x3,
    MSC_SKEW_SET = 0x4,
    MSC_OS = 0x5,
    MSC_STATUS = 0x6,
    MSC_BAND = 0x7,
    MSC_DAC = 0x8,
    MSC_FRACTION = 0x9,
    MSC_SKEW = 0xA,
    MSC_COUNT = 0xB,
    MSC_LOCK_TIME = 0xC
};

/* CTRL bits */
#define MSC_CTRL_ENABLE (1u << 0)
#define MSC_CTRL_BACKGROUND (1u << 1)
#define MSC_CTRL_RESTART (1u << 2)
#define MSC_CTRL_MANUAL (1u << 3)
#define MSC_CTRL_MANUAL_INJECT (1u << 4)
#define MSC_CTRL_MANUAL_PUMP (1u << 5)

/* STATUS loss causes, as returned by msc_take_loss */
#define MSC_LOSS_COUNT (1u << 0)
#define MSC_LOSS_RAIL (1u << 1)
#define MSC_LOSS_REFERENCE (1u << 2)
#define MSC_LOSS_DIVIDED (1u << 3)

#define MSC_DIVIDE_MIN 14u
#define MSC_DIVIDE_MAX 18u

enum msc_state {
    MSC_STATE_IDLE = 0,
    MSC_STATE_RESET = 1,
    MSC_STATE_BAND = 2,
    MSC_STATE_FREQ = 3,
    MSC_STATE_INJECT = 4,
    MSC_STATE_NULL = 5,
    MSC_STATE_LOCK = 6,
    MSC_STATE_FAIL = 7
};

/*
 * Error codes. The four FAIL codes are MSC_ERROR_FAIL plus the cause field of
 * STATUS[7:6], so msc_fail_cause() gives the cause back.
 */
typedef enum msc_error {
    MSC_OK = 0,
    MSC_ERROR_ARGUMENT = 1,
    MSC_ERROR_BUS = 2,
    MSC_ERROR_DIVIDE_RANGE = 3,
    MSC_ERROR_CODE_RANGE = 4,
    MSC_ERROR_READBACK = 5,
    MSC_ERROR_STATE = 6,
    MSC_ERROR_TIMEOUT = 7,
    MSC_ERROR_LOSS_ACTIVE = 8,
    MSC_ERROR_FAIL = 16,
    MSC_ERROR_FAIL_BAND_RAIL = 17,
    MSC_ERROR_FAIL_DAC_RAIL = 18,
    MSC_ERROR_FAIL_SKEW_RAIL = 19
} msc_error;

/*
 * Register access given by the caller. Each function returns 0 on success and
 * anything else on a bus error, which ends the API call with MSC_ERROR_BUS.
 * wait() lets the given number of CLK_REF cycles pass.
 */
typedef struct msc_bus {
    void *context;
    int (*read)(void *context, unsigned address, uint16_t *value);
    int (*write)(void *context, unsigned address, uint16_t value);
    int (*wait)(void *context, unsigned cycles);
} msc_bus;

typedef struct msc_status {
    uint16_t word;
    unsigned state;
    bool locked;
    bool fail;
    unsigned cause;
    bool loss;
    unsigned loss_causes;
} msc_status;

typedef struct msc_codes {
    unsigned band;
    unsigned dac;
    unsigned fraction;
    unsigned skew;
    unsigned count;
    unsigned lock_time;
} msc_codes;

typedef struct msc_manual {
    unsigned band;
    unsigned dac;
    unsigned skew;
    bool inject;
    bool pump;
} msc_manual;

const char *msc_error_name(int error);
unsigned msc_fail_cause(int error);

/*
 * Reset drops ENABLE, which holds the sequencer in IDLE from any state, puts
 * every other writable register back to its reset value and clears LOSS. The
 * sequencer then waits for msc_start, which sets ENABLE. A start leaves IDLE or
 * FAIL only, so a running sequence is reset first.
 */
msc_error msc_reset(const msc_bus *bus);
msc_error msc_start(const msc_bus *bus, bool background, bool restart_on_loss);

/* N outside 14 to 18 is refused before any bus access */
msc_error msc_set_divide(const msc_bus *bus, unsigned n);
msc_error msc_set_offset_trim(const msc_bus *bus, unsigned trim);

/* reads STATUS up to max_polls times, interval cycles apart */
msc_error msc_wait_locked(const msc_bus *bus, unsigned max_polls, unsigned interval);

msc_error msc_read_status(const msc_bus *bus, msc_status *status);
msc_error msc_read_codes(const msc_bus *bus, msc_codes *codes);

/*
 * Gives the loss causes (0 when LOSS is clear) and clears LOSS. The flag is
 * read again 8 cycles after the clear, and MSC_ERROR_LOSS_ACTIVE means it was
 * set again, so the loss goes on.
 */
msc_error msc_take_loss(const msc_bus *bus, unsigned *causes);

msc_error msc_set_background(const msc_bus *bus, bool on);

/* sets MANUAL and drops ENABLE, so msc_reset and msc_start return to the sequencer */
msc_error msc_set_manual(const msc_bus *bus, const msc_manual *manual);

#ifdef __cplusplus
}
#endif

#endif
