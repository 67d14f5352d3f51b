// OUTPUTS OF taimen_logic
  logic [30:0] fine_th;
  logic [5:0]  coarse;
  logic [2:0]  fine_sub;
  logic [2:0]  p;
  logic        restart;
  logic        cnt_en;
  logic        cnt_clr;
  logic        dco_en;
  logic        bias_pd;
  logic        locked;
  logic        ref_lost;
  logic        cal_fail;
  logic        check_failed;
  logic [3:0]  state;
  logic [11:0] fine_code;
  logic [15:0] khat;
  logic [10:0] last_count;
