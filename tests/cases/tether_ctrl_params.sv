// Test input written for tests/test_fit.py: the parameter lines of a controller.
module tether_ctrl_params #(
    parameter int unsigned SPARE = 3
) ();
  // localparam int GM_TARGET = 512;  (an old value, commented out)
  localparam int unsigned KVCO_WINDOW = 512;
  localparam int SEARCH_WINDOW = 64;
  localparam int KVCO_BEND = 2;
  localparam logic [9:0] GM_TARGET = 10'd51, OTHER = 4;
endmodule
