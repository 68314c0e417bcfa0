// Test case flat in place of a corner (flat band, compression), written by hand for tests/model_test.tcl
localparam real LAW_HZ = 2.44e9;

// high gain
localparam real HG_GAIN_DB = 14.0;
localparam real HG_PHASE_DEG = 25.0;
localparam real HG_F1_HZ = 2.44e9;
localparam real HG_Q1 = 0.0;
localparam real HG_F2_HZ = 2.44e9;
localparam real HG_Q2 = 0.0;
localparam real HG_NF_DB = 1.7;
localparam real HG_IIP3_DBM = -6.0;
localparam real HG_ISAT_DBM = -16.0;
localparam real HG_KNEE = 2.0;

// low gain
localparam real LG_GAIN_DB = 4.0;
localparam real LG_PHASE_DEG = -70.0;
localparam real LG_F1_HZ = 2.44e9;
localparam real LG_Q1 = 0.0;
localparam real LG_F2_HZ = 2.44e9;
localparam real LG_Q2 = 0.0;
localparam real LG_NF_DB = 5.2;
localparam real LG_IIP3_DBM = 4.0;
localparam real LG_ISAT_DBM = -6.0;
localparam real LG_KNEE = 1.3;

// mode switch
localparam real TO_LG_DELAY_S = 1.0e-9;
localparam real TO_LG_TAU_S = 0.5e-9;
localparam real TO_HG_DELAY_S = 1.0e-9;
localparam real TO_HG_TAU_S = 0.5e-9;

// wake
localparam real WAKE_DELAY_S = 0.0;
localparam real WAKE_TAU_S = 0.0;
