/* Bring-up of the clock generator through its register block. */
#include "pll_bringup.h"

#define FIELD(value, name) ((uint8_t)(((value) & PLL_##name##_MASK) >> PLL_##name##_SHIFT))
#define PLACE(value, name) ((uint8_t)(((uint32_t)(value) << PLL_##name##_SHIFT) & PLL_##name##_MASK))

static const uint8_t status_fields = PLL_LOCK_MASK | PLL_LOL_MASK | PLL_CAL_FAIL_MASK | PLL_N_ERR_MASK | PLL_BUSY_MASK;
static const uint8_t override_fields = PLL_BAND_OVR_MASK | PLL_CODE_OVR_MASK | PLL_WTRIM_OVR_MASK;

static uint8_t get(const struct pll_bus *bus, uint8_t address)
{
    return bus->read(bus->context, address);
}

static void put(const struct pll_bus *bus, uint8_t address, uint8_t data)
{
    bus->write(bus->context, address, data);
}

/* STATUS, or -1 when it holds a bit that no field owns (a bus that is not there reads 0xff) */
static int poll(const struct pll_bus *bus, struct pll_report *report)
{
    uint8_t status = get(bus, PLL_STATUS_ADDR);

    report->status = status;
    return (status & (uint8_t)~status_fields) ? -1 : status;
}

static enum pll_result finish(const struct pll_bus *bus, struct pll_report *report, enum pll_result result)
{
    report->state = FIELD(get(bus, PLL_STATE_ADDR), STATE);
    report->band = FIELD(get(bus, PLL_BAND_ADDR), B);
    report->code = FIELD(get(bus, PLL_CODE_ADDR), T);
    report->wtrim = FIELD(get(bus, PLL_WTRIM_ADDR), W);
    return result;
}

/* One poll of a wait for the sequence: 0 to wait on, or 1 with the result that ends the wait
   (the poll budget spent, a bus fault, or LOL) */
static int wait_poll(const struct pll_bus *bus, const struct pll_config *config, struct pll_report *report,
                     int *status, enum pll_result *result)
{
    if (report->polls == config->lock_polls) {
        *result = finish(bus, report, PLL_TIMEOUT);
        return 1;
    }
    *status = poll(bus, report);
    report->polls++;
    if (*status < 0) {
        *result = PLL_BUS_ERROR;
        return 1;
    }
    if (*status & PLL_LOL_MASK) {
        *result = finish(bus, report, PLL_REF_LOST);
        return 1;
    }
    return 0;
}

void pll_config_default(struct pll_config *config, uint32_t n)
{
    config->n = n;
    config->lock_polls = PLL_LOCK_POLLS;
    config->confirm_polls = PLL_CONFIRM_POLLS;
    config->overrides = 0;
    config->band = PLL_OVR_BAND_RESET;
    config->code = PLL_OVR_CODE_RESET;
    config->wtrim = PLL_OVR_WTRIM_RESET;
}

enum pll_result pll_bring_up(const struct pll_bus *bus, const struct pll_config *config, struct pll_report *report)
{
    struct pll_report unused;
    enum pll_result result;
    uint8_t state;
    int status;
    uint32_t i;

    if (report == 0)
        report = &unused;
    report->polls = 0;
    report->status = 0;
    report->state = 0;
    report->band = 0;
    report->code = 0;
    report->wtrim = 0;

    /* the block must answer with a state it has */
    state = get(bus, PLL_STATE_ADDR);
    if ((state & (uint8_t)~PLL_STATE_MASK) || FIELD(state, STATE) > PLL_STATE_FAIL)
        return PLL_BUS_ERROR;

    /* stale flags */
    put(bus, PLL_STATUS_ADDR, PLL_LOL_MASK | PLL_N_ERR_MASK);

    /* overrides, which the sequence reads as it goes */
    put(bus, PLL_OVR_BAND_ADDR, PLACE(config->band, OVR_BAND));
    put(bus, PLL_OVR_CODE_ADDR, PLACE(config->code, OVR_CODE));
    put(bus, PLL_OVR_WTRIM_ADDR, PLACE(config->wtrim, OVR_WTRIM));
    put(bus, PLL_OVERRIDE_ADDR, config->overrides & override_fields);

    /* N: the register refuses a value outside N_MIN..N_MAX and sets N_ERR */
    if (config->n > PLL_N_MASK >> PLL_N_SHIFT)
        return finish(bus, report, PLL_N_REFUSED);
    put(bus, PLL_NDIV_ADDR, PLACE(config->n, N));
    status = poll(bus, report);
    if (status < 0)
        return PLL_BUS_ERROR;
    if (status & PLL_N_ERR_MASK) {
        put(bus, PLL_STATUS_ADDR, PLL_N_ERR_MASK);
        return finish(bus, report, PLL_N_REFUSED);
    }

    /* calibration */
    put(bus, PLL_CTRL_ADDR, PLACE(1u, START));
    do {
        if (wait_poll(bus, config, report, &status, &result))
            return result;
    } while (status & PLL_BUSY_MASK);
    if (status & PLL_CAL_FAIL_MASK)
        return finish(bus, report, PLL_CAL_FAILED);

    /* Clear LOL once and take LOCK only with LOL clear: a loop that slips brings LOCK back
       now and then, but LOL stays from its first loss. */
    put(bus, PLL_STATUS_ADDR, PLL_LOL_MASK);
    while (!(status & PLL_LOCK_MASK)) {
        if (wait_poll(bus, config, report, &status, &result))
            return result;
    }

    /* lock held */
    for (i = 0; i < config->confirm_polls; i++) {
        status = poll(bus, report);
        if (status < 0)
            return PLL_BUS_ERROR;
        if (!(status & PLL_LOCK_MASK) || (status & PLL_LOL_MASK))
            return finish(bus, report, PLL_LOCK_LOST);
    }
    return finish(bus, report, PLL_LOCKED);
}

const char *pll_result_name(enum pll_result result)
{
    switch (result) {
    case PLL_LOCKED:
        return "locked";
    case PLL_N_REFUSED:
        return "n_refused";
    case PLL_CAL_FAILED:
        return "cal_failed";
    case PLL_TIMEOUT:
        return "timeout";
    case PLL_REF_LOST:
        return "ref_lost";
    case PLL_LOCK_LOST:
        return "lock_lost";
    case PLL_BUS_ERROR:
        return "bus_error";
    }
    return "unknown";
}
