/* Bring-up of the clock generator through its register block. */
#ifndef PLL_BRINGUP_H
#define PLL_BRINGUP_H

#include <stdint.h>

#include "pll_regs.h"

#ifdef __cplusplus
extern "C" {
#endif

/* STATUS polls from START to LOCK: twice the 6 us lock time at one poll a REF cycle */
#define PLL_LOCK_POLLS 3000u
/* STATUS polls after LOCK that must keep LOCK with LOL clear */
#define PLL_CONFIRM_POLLS 256u

/* Register access of the platform; every call is one bus access. */
struct pll_bus {
    uint8_t (*read)(void *context, uint8_t address);
    void (*write)(void *context, uint8_t address, uint8_t data);
    void *context;
};

enum pll_result {
    PLL_LOCKED = 0,     /* LOCK with LOL clear over the confirm polls */
    PLL_N_REFUSED = 1,  /* the register refused N (N_ERR), or N does not fit its field */
    PLL_CAL_FAILED = 2, /* CAL_FAIL: the loop is parked */
    PLL_TIMEOUT = 3,    /* no end of calibration or no LOCK within the poll budget */
    PLL_REF_LOST = 4,   /* LOL before LOCK was seen: REF stopped (in calibration the sequence restarted) */
    PLL_LOCK_LOST = 5,  /* LOL or LOCK low after LOCK was seen */
    PLL_BUS_ERROR = 6   /* a register read back a value it cannot hold */
};

struct pll_config {
    uint32_t n;             /* divide ratio */
    uint32_t lock_polls;    /* budget of STATUS polls from START to LOCK */
    uint32_t confirm_polls; /* STATUS polls after LOCK */
    uint8_t overrides;      /* OVERRIDE word: PLL_BAND_OVR_MASK, PLL_CODE_OVR_MASK, PLL_WTRIM_OVR_MASK */
    uint8_t band;           /* OVR_BAND */
    uint8_t code;           /* OVR_CODE */
    uint8_t wtrim;          /* OVR_WTRIM */
};

struct pll_report {
    uint32_t polls;  /* STATUS polls from START to LOCK or to the failure */
    uint8_t status;  /* the last STATUS read */
    uint8_t state;   /* STATE at the end */
    uint8_t band;    /* BAND, CODE and WTRIM at the end */
    uint8_t code;
    uint8_t wtrim;
};

/* Configuration for N with the default poll budgets and no override. */
void pll_config_default(struct pll_config *config, uint32_t n);

/* Sets the overrides and N, runs the calibration and waits for lock. */
enum pll_result pll_bring_up(const struct pll_bus *bus, const struct pll_config *config, struct pll_report *report);

const char *pll_result_name(enum pll_result result);

#ifdef __cplusplus
}
#endif

#endif
