// Sequencer constants, shared with the start-up model (model/startup.py reads every line below)

// step lengths in REF_CLK cycles
localparam int BIAS_CYCLES = 100;
localparam int SETTLE_CYCLES = 20;
localparam int END_SETTLE_CYCLES = 20;
localparam int WINDOW_CYCLES = 64;
localparam int READ_CYCLES = 8;
localparam int CLOSE_CYCLES = 150;

// Lock detect. Windows run back to back, so three exact windows (192 cycles) rule out any loop more than 0.52% off.
localparam int LOCK_WINDOWS = 3;
localparam int LOCK_TIMEOUT_WINDOWS = 16;

// A count below the floor means the divider chain is not following the ring, and is taken as too fast.
localparam int COUNT_FLOOR = 16;
localparam int COUNT_MAX = 255;

// An end band must count at least this far from the target at the end of its control range, so that it has tuning left.
localparam int END_MARGIN = 1;

// Ratio check. The ring reaches the logic a second time, through the divide-by-2, the CLK_Q tap and a divide-by-16
// prescaler, which leaves out the TSPC. In a window whose FB count is exact this clock must count within RATIO_MARGIN
// of WINDOW_CYCLES x 2 x (12 + n_sel) / RATIO_CYCLES, or the feedback divider is not dividing by N.
localparam int RATIO_CYCLES = 32;
localparam int RATIO_MARGIN = 2;

// reference watchdog: REF_CLK is divided by 2**(REF_TOGGLE_BIT + 1) before it crosses into PCLK
localparam int REF_TOGGLE_BIT = 3;
localparam int WATCHDOG_CYCLES = 64;

// Bands that the search chooses for each n_sel at tt, ss_hot and ff_cold, from the ring tables in tests/cases/ring.
// A band outside them means a reference far from 100 MHz (tests/test_startup.py checks them against the tables).
localparam int BAND_MIN_0 = 0;
localparam int BAND_MAX_0 = 5;
localparam int BAND_MIN_1 = 0;
localparam int BAND_MAX_1 = 6;
localparam int BAND_MIN_2 = 0;
localparam int BAND_MAX_2 = 6;
localparam int BAND_MIN_3 = 1;
localparam int BAND_MAX_3 = 7;
localparam int BAND_MIN_4 = 2;
localparam int BAND_MAX_4 = 7;
