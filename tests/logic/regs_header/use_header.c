/* use_header.c: include/harx_regs.h compiled as C (C11) and as C++ (C++17) with
 * -Wall -Wextra -Werror -pedantic (tests/logic/regs_header/compile.sh), and the map's
 * consistency checked at compile time: known values, each field inside its register, the
 * fields of a register apart, CTRL's reset value from its fields' reset values, the addresses
 * apart and on the bus. */
#include "harx_regs.h"

#ifdef __cplusplus
#define HARX_CHECK(c, m) static_assert(c, m)
#else
#define HARX_CHECK(c, m) _Static_assert(c, m)
#endif

/* known values (docs/registers.md) */
HARX_CHECK(HARX_ID_VALUE == 0x48525801u, "ID");
HARX_CHECK(HARX_CTRL_RESET == 0x00000007u, "CTRL's reset value");
HARX_CHECK(HARX_CTRL_ADDR == 0u && HARX_STATUS_ADDR == 1u && HARX_COUNT_ADDR == 2u &&
               HARX_TRIM_ADDR == 3u && HARX_ERRORS_ADDR == 4u && HARX_BITS_ADDR == 5u &&
               HARX_ID_ADDR == 6u,
           "addresses");
HARX_CHECK(HARX_STATUS_CAL_FAIL_MASK == 0x100u && HARX_STATUS_LOCK_MASK == 0x80u, "lock, cal_fail");
HARX_CHECK(HARX_ST_LOCKED == 6u && HARX_ST_CAL_FAIL == 7u, "state codes");

/* the addresses on the bus */
HARX_CHECK(HARX_ID_ADDR < (1u << HARX_REG_ADDR_WIDTH), "addresses on the 6-bit bus");

/* CTRL: its fields apart, all of them the stored bits, its reset value from theirs */
#define CTRL_FIELDS                                                                           \
  (HARX_CTRL_ENABLE_MASK | HARX_CTRL_START_BAND_MASK | HARX_CTRL_FORCE_BAND_MASK |            \
   HARX_CTRL_FORCED_BAND_MASK | HARX_CTRL_PRBS_SEL_MASK | HARX_CTRL_LOOP_MODE_MASK)
HARX_CHECK((HARX_CTRL_ENABLE_MASK & HARX_CTRL_START_BAND_MASK) == 0u &&
               (HARX_CTRL_START_BAND_MASK & HARX_CTRL_FORCE_BAND_MASK) == 0u &&
               (HARX_CTRL_FORCE_BAND_MASK & HARX_CTRL_FORCED_BAND_MASK) == 0u &&
               (HARX_CTRL_FORCED_BAND_MASK & HARX_CTRL_PRBS_SEL_MASK) == 0u &&
               (HARX_CTRL_PRBS_SEL_MASK & HARX_CTRL_LOOP_MODE_MASK) == 0u &&
               (HARX_CTRL_LOOP_MODE_MASK & HARX_CTRL_CLEAR_MASK) == 0u,
           "CTRL's fields apart");
HARX_CHECK(CTRL_FIELDS == HARX_CTRL_STORED_MASK, "CTRL's stored bits are its fields");
HARX_CHECK(((HARX_CTRL_ENABLE_RESET << HARX_CTRL_ENABLE_BIT) |
            (HARX_CTRL_START_BAND_RESET << HARX_CTRL_START_BAND_LSB) |
            (HARX_CTRL_FORCE_BAND_RESET << HARX_CTRL_FORCE_BAND_BIT) |
            (HARX_CTRL_FORCED_BAND_RESET << HARX_CTRL_FORCED_BAND_LSB) |
            (HARX_CTRL_PRBS_SEL_RESET << HARX_CTRL_PRBS_SEL_BIT) |
            (HARX_CTRL_LOOP_MODE_RESET << HARX_CTRL_LOOP_MODE_LSB)) == HARX_CTRL_RESET,
           "CTRL's reset value from its fields'");

/* STATUS: its fields apart */
HARX_CHECK((HARX_STATUS_STATE_MASK & HARX_STATUS_BAND_MASK) == 0u &&
               ((HARX_STATUS_STATE_MASK | HARX_STATUS_BAND_MASK) & HARX_STATUS_LOCK_MASK) == 0u &&
               (HARX_STATUS_LOCK_MASK & HARX_STATUS_CAL_FAIL_MASK) == 0u &&
               (HARX_STATUS_CAL_FAIL_MASK & HARX_STATUS_CHK_SYNC_MASK) == 0u &&
               (HARX_STATUS_CHK_SYNC_MASK & HARX_STATUS_PD_EN_MASK) == 0u &&
               (HARX_STATUS_PD_EN_MASK & HARX_STATUS_VCTL_PRESET_MASK) == 0u,
           "STATUS's fields apart");
HARX_CHECK(HARX_ST_IDLE < (1u << HARX_STATUS_STATE_WIDTH), "every state code fits STATUS.state");

/* COUNT and TRIM: their fields fill the register */
HARX_CHECK((HARX_COUNT_N_MASK | HARX_COUNT_W_MASK) == 0xffffffffu &&
               (HARX_COUNT_N_MASK & HARX_COUNT_W_MASK) == 0u,
           "COUNT");
HARX_CHECK((HARX_TRIM_PULSES_MASK | HARX_TRIM_COUNTS_MASK | HARX_TRIM_LOSSES_MASK) == 0xffffffffu &&
               (HARX_TRIM_PULSES_MASK & HARX_TRIM_COUNTS_MASK) == 0u &&
               (HARX_TRIM_COUNTS_MASK & HARX_TRIM_LOSSES_MASK) == 0u,
           "TRIM");

/* a use as a host would write it: a field out of a STATUS word */
static unsigned status_band(unsigned status) {
  return (status & HARX_STATUS_BAND_MASK) >> HARX_STATUS_BAND_LSB;
}

int harx_regs_header_use(unsigned status);
int harx_regs_header_use(unsigned status) {
  return (int)status_band(status) + ((status & HARX_STATUS_LOCK_MASK) ? 8 : 0);
}
