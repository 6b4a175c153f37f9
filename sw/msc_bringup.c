/* Bring-up of the managed sampling clock through its register map */

#include "msc_bringup.h"

#include <stddef.h>

#define LOSS_CLEAR (1u << 8)

/* cycles for a CTRL write to reach the sequencer state */
#define SETTLE_CYCLES 2u

/*
 * Cycles watched after a loss clear. While CLK_DIV stays stopped in LOCK the
 * watchdog fires again every 5 cycles, so the window must be longer than that.
 */
#define LOSS_WATCH_CYCLES 8u

static const char *const error_names[] = {
    [MSC_OK] = "MSC_OK",
    [MSC_ERROR_ARGUMENT] = "MSC_ERROR_ARGUMENT",
    [MSC_ERROR_BUS] = "MSC_ERROR_BUS",
    [MSC_ERROR_DIVIDE_RANGE] = "MSC_ERROR_DIVIDE_RANGE",
    [MSC_ERROR_CODE_RANGE] = "MSC_ERROR_CODE_RANGE",
    [MSC_ERROR_READBACK] = "MSC_ERROR_READBACK",
    [MSC_ERROR_STATE] = "MSC_ERROR_STATE",
    [MSC_ERROR_TIMEOUT] = "MSC_ERROR_TIMEOUT",
    [MSC_ERROR_LOSS_ACTIVE] = "MSC_ERROR_LOSS_ACTIVE",
    [MSC_ERROR_FAIL] = "MSC_ERROR_FAIL",
    [MSC_ERROR_FAIL_BAND_RAIL] = "MSC_ERROR_FAIL_BAND_RAIL",
    [MSC_ERROR_FAIL_DAC_RAIL] = "MSC_ERROR_FAIL_DAC_RAIL",
    [MSC_ERROR_FAIL_SKEW_RAIL] = "MSC_ERROR_FAIL_SKEW_RAIL",
};

const char *msc_error_name(int error)
{
    if (error < 0 || (size_t)error >= sizeof error_names / sizeof error_names[0] || !error_names[error])
        return "unknown";
    return error_names[error];
}

unsigned msc_fail_cause(int error)
{
    if (error < MSC_ERROR_FAIL || error > MSC_ERROR_FAIL_SKEW_RAIL)
        return 0;
    return (unsigned)(error - MSC_ERROR_FAIL);
}

/* bus access */

static bool usable(const msc_bus *bus)
{
    return bus && bus->read && bus->write && bus->wait;
}

static msc_error get(const msc_bus *bus, unsigned address, uint16_t *value)
{
    return bus->read(bus->context, address, value) ? MSC_ERROR_BUS : MSC_OK;
}

static msc_error put(const msc_bus *bus, unsigned address, uint16_t value)
{
    return bus->write(bus->context, address, value) ? MSC_ERROR_BUS : MSC_OK;
}

static msc_error pause(const msc_bus *bus, unsigned cycles)
{
    return bus->wait(bus->context, cycles) ? MSC_ERROR_BUS : MSC_OK;
}

static msc_error put_checked(const msc_bus *bus, unsigned address, uint16_t value)
{
    uint16_t found;
    msc_error error = put(bus, address, value);

    if (error == MSC_OK)
        error = get(bus, address, &found);
    if (error == MSC_OK && found != value)
        error = MSC_ERROR_READBACK;
    return error;
}

static void decode(uint16_t word, msc_status *status)
{
    status->word = word;
    status->state = word & 0xFu;
    status->locked = word >> 4 & 1u;
    status->fail = word >> 5 & 1u;
    status->cause = word >> 6 & 3u;
    status->loss = word >> 8 & 1u;
    status->loss_causes = word >> 9 & 0xFu;
}

static msc_error settled_state(const msc_bus *bus, unsigned *state)
{
    msc_status status;
    msc_error error = pause(bus, SETTLE_CYCLES);

    if (error == MSC_OK)
        error = msc_read_status(bus, &status);
    if (error == MSC_OK)
        *state = status.state;
    return error;
}

/* start-up */

msc_error msc_reset(const msc_bus *bus)
{
    static const struct {
        unsigned address;
        uint16_t value;
    } defaults[] = {
        {MSC_DIVIDE, 16}, {MSC_BAND_SET, 8}, {MSC_DAC_SET, 96}, {MSC_SKEW_SET, 128}, {MSC_OS, 16},
    };
    unsigned state;
    msc_error error;

    if (!usable(bus))
        return MSC_ERROR_ARGUMENT;

    /* ENABLE low holds the sequencer in IDLE from any state, FAIL included */
    error = put_checked(bus, MSC_CTRL, 0);
    if (error == MSC_OK)
        error = settled_state(bus, &state);
    if (error == MSC_OK && state != MSC_STATE_IDLE)
        error = MSC_ERROR_STATE;

    for (size_t index = 0; error == MSC_OK && index < sizeof defaults / sizeof defaults[0]; index++)
        error = put_checked(bus, defaults[index].address, defaults[index].value);

    if (error == MSC_OK)
        error = put(bus, MSC_STATUS, LOSS_CLEAR);
    return error;
}

msc_error msc_set_divide(const msc_bus *bus, unsigned n)
{
    if (!usable(bus))
        return MSC_ERROR_ARGUMENT;
    if (n < MSC_DIVIDE_MIN || n > MSC_DIVIDE_MAX)
        return MSC_ERROR_DIVIDE_RANGE;
    return put_checked(bus, MSC_DIVIDE, (uint16_t)n);
}

msc_error msc_set_offset_trim(const msc_bus *bus, unsigned trim)
{
    if (!usable(bus))
        return MSC_ERROR_ARGUMENT;
    if (trim > 31)
        return MSC_ERROR_CODE_RANGE;
    return put_checked(bus, MSC_OS, (uint16_t)trim);
}

msc_error msc_start(const msc_bus *bus, bool background, bool restart_on_loss)
{
    uint16_t ctrl = MSC_CTRL_ENABLE;
    unsigned state;
    msc_error error;

    if (!usable(bus))
        return MSC_ERROR_ARGUMENT;
    if (background)
        ctrl |= MSC_CTRL_BACKGROUND;
    if (restart_on_loss)
        ctrl |= MSC_CTRL_RESTART;

    error = put_checked(bus, MSC_CTRL, ctrl);
    if (error == MSC_OK)
        error = settled_state(bus, &state);
    if (error == MSC_OK && state == MSC_STATE_IDLE)
        error = MSC_ERROR_STATE;
    return error;
}

msc_error msc_wait_locked(const msc_bus *bus, unsigned max_polls, unsigned interval)
{
    msc_status status;
    msc_error error = MSC_OK;

    if (!usable(bus) || max_polls == 0)
        return MSC_ERROR_ARGUMENT;

    for (unsigned poll = 0; poll < max_polls; poll++) {
        if (poll > 0)
            error = pause(bus, interval);
        if (error == MSC_OK)
            error = msc_read_status(bus, &status);
        if (error != MSC_OK)
            return error;
        if (status.fail)
            return (msc_error)(MSC_ERROR_FAIL + status.cause);
        if (status.locked)
            return MSC_OK;
    }
    return MSC_ERROR_TIMEOUT;
}

/* status and codes */

msc_error msc_read_status(const msc_bus *bus, msc_status *status)
{
    uint16_t word;
    msc_error error;

    if (!usable(bus) || !status)
        return MSC_ERROR_ARGUMENT;
    error = get(bus, MSC_STATUS, &word);
    if (error == MSC_OK)
        decode(word, status);
    return error;
}

msc_error msc_read_codes(const msc_bus *bus, msc_codes *codes)
{
    static const struct {
        unsigned address;
        uint16_t mask;
        size_t offset;
    } fields[] = {
        {MSC_BAND, 0xF, offsetof(msc_codes, band)},
        {MSC_DAC, 0x1FF, offsetof(msc_codes, dac)},
        {MSC_FRACTION, 0xFF, offsetof(msc_codes, fraction)},
        {MSC_SKEW, 0xFF, offsetof(msc_codes, skew)},
        {MSC_COUNT, 0x3FF, offsetof(msc_codes, count)},
        {MSC_LOCK_TIME, 0xFFFF, offsetof(msc_codes, lock_time)},
    };
    msc_error error = MSC_OK;

    if (!usable(bus) || !codes)
        return MSC_ERROR_ARGUMENT;

    for (size_t index = 0; error == MSC_OK && index < sizeof fields / sizeof fields[0]; index++) {
        uint16_t word;

        error = get(bus, fields[index].address, &word);
        if (error == MSC_OK)
            *(unsigned *)((char *)codes + fields[index].offset) = word & fields[index].mask;
    }
    return error;
}

msc_error msc_take_loss(const msc_bus *bus, unsigned *causes)
{
    msc_status before, after;
    msc_error error;

    if (!usable(bus) || !causes)
        return MSC_ERROR_ARGUMENT;

    error = msc_read_status(bus, &before);
    if (error != MSC_OK)
        return error;
    *causes = before.loss_causes;
    if (!before.loss)
        return MSC_OK;

    /* a loss event in the cycle of the clear wins, so a flag set again means the loss goes on */
    error = put(bus, MSC_STATUS, LOSS_CLEAR);
    if (error == MSC_OK)
        error = pause(bus, LOSS_WATCH_CYCLES);
    if (error == MSC_OK)
        error = msc_read_status(bus, &after);
    if (error == MSC_OK && after.loss)
        error = MSC_ERROR_LOSS_ACTIVE;
    return error;
}

/* modes */

msc_error msc_set_background(const msc_bus *bus, bool on)
{
    uint16_t ctrl;
    msc_error error;

    if (!usable(bus))
        return MSC_ERROR_ARGUMENT;

    /* a CTRL write with ENABLE set only restarts from FAIL, so this is safe in lock */
    error = get(bus, MSC_CTRL, &ctrl);
    if (error != MSC_OK)
        return error;
    if (on)
        ctrl |= MSC_CTRL_BACKGROUND;
    else
        ctrl &= (uint16_t)~MSC_CTRL_BACKGROUND;
    return put_checked(bus, MSC_CTRL, ctrl);
}

msc_error msc_set_manual(const msc_bus *bus, const msc_manual *manual)
{
    uint16_t ctrl;
    unsigned state;
    msc_error error;

    if (!usable(bus) || !manual)
        return MSC_ERROR_ARGUMENT;
    if (manual->band > 15 || manual->dac > 511 || manual->skew > 255)
        return MSC_ERROR_CODE_RANGE;

    error = put_checked(bus, MSC_BAND_SET, (uint16_t)manual->band);
    if (error == MSC_OK)
        error = put_checked(bus, MSC_DAC_SET, (uint16_t)manual->dac);
    if (error == MSC_OK)
        error = put_checked(bus, MSC_SKEW_SET, (uint16_t)manual->skew);
    if (error == MSC_OK)
        error = get(bus, MSC_CTRL, &ctrl);
    if (error != MSC_OK)
        return error;

    /* ENABLE is dropped, so clearing MANUAL later leaves the sequencer in IDLE until msc_start */
    ctrl = (uint16_t)((ctrl & (MSC_CTRL_BACKGROUND | MSC_CTRL_RESTART)) | MSC_CTRL_MANUAL);
    if (manual->inject)
        ctrl |= MSC_CTRL_MANUAL_INJECT;
    if (manual->pump)
        ctrl |= MSC_CTRL_MANUAL_PUMP;
    error = put_checked(bus, MSC_CTRL, ctrl);
    if (error == MSC_OK)
        error = settled_state(bus, &state);
    if (error == MSC_OK && state != MSC_STATE_IDLE)
        error = MSC_ERROR_STATE;
    return error;
}
