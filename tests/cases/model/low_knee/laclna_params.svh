// Test case low_knee in place of a corner (knee below 1), written by hand for tests/model_test.tcl
localparam real LAW_HZ = 2.44e9;

// high gain
localparam real HG_GAIN_DB = 13.8;
localparam real HG_PHASE_DEG = 41.5;
localparam real HG_F1_HZ = 2.405e9;
localparam real HG_Q1 = 3.2;
localparam real HG_F2_HZ = 2.52e9;
localparam real HG_Q2 = 1.8;
localparam real HG_NF_DB = 1.7;
localparam real HG_IIP3_DBM = 40.0;
localparam real HG_ISAT_DBM = 40.0;
localparam real HG_KNEE = 1.0;

// low gain
localparam real LG_GAIN_DB = 3.9;
localparam real LG_PHASE_DEG = -128.0;
localparam real LG_F1_HZ = 2.47e9;
localparam real LG_Q1 = 2.4;
localparam real LG_F2_HZ = 2.35e9;
localparam real LG_Q2 = 4.5;
localparam real LG_NF_DB = 5.2;
localparam real LG_IIP3_DBM = 40.0;
localparam real LG_ISAT_DBM = 40.0;
localparam real LG_KNEE = 0.5;

// mode switch
localparam real TO_LG_DELAY_S = 1.0e-9;
localparam real TO_LG_TAU_S = 0.5e-9;
localparam real TO_HG_DELAY_S = 1.0e-9;
localparam real TO_HG_TAU_S = 0.5e-9;

// wake
localparam real WAKE_DELAY_S = 0.0;
localparam real WAKE_TAU_S = 0.0;
