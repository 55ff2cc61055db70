// ----------------------------------------------------------------------
// gains.svh  loop gains for every N
// ----------------------------------------------------------------------

// Kicks are in fine units and are added to the code sent in gears 0 to 2.
// Integral steps and the proportional gain are in quarter units.
typedef struct packed {
  logic [5:0] kick0;
  logic [5:0] kick1;
  logic [5:0] kick2;
  logic [5:0] step0;
  logic [5:0] step1;
  logic [5:0] step2;
  logic [5:0] step3;
  logic [3:0] prop;
  logic [5:0] cycle;
} gain_t;

// Entries come from the behavioural loop at the typical corner, where the
// fine step is about 0.07 % at 500 MHz. The proportional load acts only on
// early decisions, so it damps like p/2 and the slow gear takes p near six
// times its integral step. Acquisition kicks are 0.2, 0.1 and 0.05 ring
// cycles a period, at most 40 fine units.
// At N = 9 the slow gear's integral can wander over two fine integers,
// which with p = 12 gives 8.2 ps of dither, so N = 9 takes p = 10 from the
// gain table sweep over the lock code (section 3 of its record).
//
// cycle is the slow gear's move of the integral code, in quarter units,
// for each ring cycle that the edge count sees gained or lost. It closes a
// first-order frequency loop beside the bang-bang one, whose time constant
// 1 / (cycle N d) is a few hundred periods, with d the fine step of a
// quarter unit as a fraction of frequency (about 0.0175 % N / 10 on the
// ring). The bang-bang step adds more pull at large N and where step3 is 2,
// so the entries fall faster than 1 / N^2. A sustained 3 % droop then
// returns within 0.5 % after 2.1 to 3.1 us in the logic testbench, whose
// fine step is about 1.5 times the ring's.
//
// step3 is the slow gear's integral step of a start. Once lock has been
// held for 64 periods the controller halves it (SETTLE_AGE), so a droop
// that finds a settled lock is followed at half the pull: a 20 mV droop
// then returns after 4.2 to 6.2, 3.0 to 4.4 and 5.3 to 7.7 us at typ, slow
// and fast in the model bench (N = 6 to 12, schematic fits), while every
// start still relocks at the full step.
function automatic gain_t gain_table(input logic [3:0] n_value);
  case (n_value)
    //              kick0   kick1   kick2   step0   step1   step2   step3   prop   cycle
    4'd6:  return {6'd40,  6'd20,  6'd10,  6'd24,  6'd12,  6'd4,   6'd2,   4'd12,  6'd9};
    4'd7:  return {6'd40,  6'd29,  6'd15,  6'd18,  6'd9,   6'd3,   6'd2,   4'd12,  6'd6};
    4'd8:  return {6'd40,  6'd22,  6'd11,  6'd13,  6'd7,   6'd2,   6'd2,   4'd12,  6'd3};
    4'd9:  return {6'd35,  6'd18,  6'd9,   6'd11,  6'd5,   6'd2,   6'd2,   4'd10,  6'd2};
    4'd11: return {6'd24,  6'd12,  6'd6,   6'd7,   6'd4,   6'd1,   6'd1,   4'd8,   6'd1};
    4'd12: return {6'd20,  6'd10,  6'd5,   6'd6,   6'd3,   6'd1,   6'd1,   4'd8,   6'd1};
    // N = 10, also taken for codes outside 6 to 12
    default:
           return {6'd29,  6'd14,  6'd7,   6'd9,   6'd4,   6'd1,   6'd2,   4'd12,  6'd1};
  endcase
endfunction
