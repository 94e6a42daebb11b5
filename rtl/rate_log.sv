// ------------------------------------------------------------------------------------------
// rate_log.sv  Logarithms of FB's rate for the watchdog and the registers
// ------------------------------------------------------------------------------------------
package rate_log;

// Base-2 logarithms in 32nds of an octave, each rounded towards a faster FB. A count of C
// stands for an FB count of C + 1 at most, since its ends are sampled on REF's edges.
function automatic logic [7:0] log_count(input logic [5:0] count);
  case (count)
    6'd0:  return 8'd0;     6'd1:  return 8'd32;    6'd2:  return 8'd51;    6'd3:  return 8'd64;
    6'd4:  return 8'd75;    6'd5:  return 8'd83;    6'd6:  return 8'd90;    6'd7:  return 8'd96;
    6'd8:  return 8'd102;   6'd9:  return 8'd107;   6'd10: return 8'd111;   6'd11: return 8'd115;
    6'd12: return 8'd119;   6'd13: return 8'd122;   6'd14: return 8'd126;   6'd15: return 8'd128;
    6'd16: return 8'd131;   6'd17: return 8'd134;   6'd18: return 8'd136;   6'd19: return 8'd139;
    6'd20: return 8'd141;   6'd21: return 8'd143;   6'd22: return 8'd145;   6'd23: return 8'd147;
    6'd24: return 8'd149;   6'd25: return 8'd151;   6'd26: return 8'd153;   6'd27: return 8'd154;
    6'd28: return 8'd156;   6'd29: return 8'd158;   6'd30: return 8'd159;   6'd31: return 8'd160;
    6'd32: return 8'd162;   6'd33: return 8'd163;   6'd34: return 8'd165;   6'd35: return 8'd166;
    6'd36: return 8'd167;   6'd37: return 8'd168;   6'd38: return 8'd170;   6'd39: return 8'd171;
    6'd40: return 8'd172;   6'd41: return 8'd173;   6'd42: return 8'd174;   6'd43: return 8'd175;
    6'd44: return 8'd176;   6'd45: return 8'd177;   6'd46: return 8'd178;   6'd47: return 8'd179;
    6'd48: return 8'd180;   6'd49: return 8'd181;   6'd50: return 8'd182;   6'd51: return 8'd183;
    6'd52: return 8'd184;   6'd53: return 8'd185;   6'd54: return 8'd186;   6'd55: return 8'd186;
    6'd56: return 8'd187;   6'd57: return 8'd188;   6'd58: return 8'd189;   6'd59: return 8'd190;
    6'd60: return 8'd190;   6'd61: return 8'd191;   6'd62: return 8'd192;   6'd63: return 8'd192;
  endcase
endfunction

function automatic logic [6:0] log_mult(input logic [2:0] div_in);
  case (div_in)
    3'd0:    return 7'd96;
    3'd1:    return 7'd102;
    3'd2:    return 7'd107;
    3'd3:    return 7'd111;
    default: return 7'd115;
  endcase
endfunction

// a change of band code: 1.097 ** steps faster, 1.081 ** steps slower
function automatic logic signed [7:0] log_step(input logic signed [4:0] steps);
  case (steps)
    -5'sd15: return  8'sd65;    -5'sd14: return  8'sd60;    -5'sd13: return  8'sd56;
    -5'sd12: return  8'sd52;    -5'sd11: return  8'sd48;    -5'sd10: return  8'sd43;
    -5'sd9:  return  8'sd39;    -5'sd8:  return  8'sd35;    -5'sd7:  return  8'sd30;
    -5'sd6:  return  8'sd26;    -5'sd5:  return  8'sd22;    -5'sd4:  return  8'sd18;
    -5'sd3:  return  8'sd13;    -5'sd2:  return  8'sd9;     -5'sd1:  return  8'sd5;
    5'sd0:   return  8'sd0;     5'sd1:   return -8'sd3;     5'sd2:   return -8'sd7;
    5'sd3:   return -8'sd10;    5'sd4:   return -8'sd14;    5'sd5:   return -8'sd17;
    5'sd6:   return -8'sd21;    5'sd7:   return -8'sd25;    5'sd8:   return -8'sd28;
    5'sd9:   return -8'sd32;    5'sd10:  return -8'sd35;    5'sd11:  return -8'sd39;
    5'sd12:  return -8'sd43;    5'sd13:  return -8'sd46;    5'sd14:  return -8'sd50;
    5'sd15:  return -8'sd53;
    default: return 8'sd0;
  endcase
endfunction

// Lower bounds, each rounded towards a slower FB. A count of C stands for an FB count of
// C - 1 at least; a count of 2 or less gives 0, far below every override's need.
function automatic logic [7:0] log_count_low(input logic [5:0] count);
  case (count)
    6'd0:  return 8'd0;     6'd1:  return 8'd0;     6'd2:  return 8'd0;     6'd3:  return 8'd32;
    6'd4:  return 8'd50;    6'd5:  return 8'd64;    6'd6:  return 8'd74;    6'd7:  return 8'd82;
    6'd8:  return 8'd89;    6'd9:  return 8'd96;    6'd10: return 8'd101;   6'd11: return 8'd106;
    6'd12: return 8'd110;   6'd13: return 8'd114;   6'd14: return 8'd118;   6'd15: return 8'd121;
    6'd16: return 8'd125;   6'd17: return 8'd128;   6'd18: return 8'd130;   6'd19: return 8'd133;
    6'd20: return 8'd135;   6'd21: return 8'd138;   6'd22: return 8'd140;   6'd23: return 8'd142;
    6'd24: return 8'd144;   6'd25: return 8'd146;   6'd26: return 8'd148;   6'd27: return 8'd150;
    6'd28: return 8'd152;   6'd29: return 8'd153;   6'd30: return 8'd155;   6'd31: return 8'd157;
    6'd32: return 8'd158;   6'd33: return 8'd160;   6'd34: return 8'd161;   6'd35: return 8'd162;
    6'd36: return 8'd164;   6'd37: return 8'd165;   6'd38: return 8'd166;   6'd39: return 8'd167;
    6'd40: return 8'd169;   6'd41: return 8'd170;   6'd42: return 8'd171;   6'd43: return 8'd172;
    6'd44: return 8'd173;   6'd45: return 8'd174;   6'd46: return 8'd175;   6'd47: return 8'd176;
    6'd48: return 8'd177;   6'd49: return 8'd178;   6'd50: return 8'd179;   6'd51: return 8'd180;
    6'd52: return 8'd181;   6'd53: return 8'd182;   6'd54: return 8'd183;   6'd55: return 8'd184;
    6'd56: return 8'd185;   6'd57: return 8'd185;   6'd58: return 8'd186;   6'd59: return 8'd187;
    6'd60: return 8'd188;   6'd61: return 8'd189;   6'd62: return 8'd189;   6'd63: return 8'd190;
  endcase
endfunction

function automatic logic [6:0] log_mult_low(input logic [2:0] div_in);
  case (div_in)
    3'd0:    return 7'd96;
    3'd1:    return 7'd101;
    3'd2:    return 7'd106;
    3'd3:    return 7'd110;
    default: return 7'd114;
  endcase
endfunction

// ----------------------------------------------------------------------------------------
// Floor of HALF's rate, and the override's need
// ----------------------------------------------------------------------------------------
// A floor scaled to a band steps codes slower (negative: faster) by the band step's bound on
// the side of a slower FB, x1.097 a code slower and x1.081 a code faster.
function automatic logic [8:0] floor_at(input logic [8:0] floor,
                                        input logic signed [4:0] steps);
  logic signed [10:0] scaled;
  scaled = $signed({2'b00, floor}) - 11'(log_step(-steps));
  return (scaled < 0) ? 9'd0 : scaled[8:0];
endfunction

// Floor from reset: band 0 at VREF on the slow corner runs HALF at 3.24 GHz, 103.8 cycles in
// 8 reference cycles (214), taken 5 % low.
localparam logic [8:0] FLOOR_RESET = 9'd212;

// FB at VREF must reach 2 ** (80 / 32) = 5.66 edges in 8 reference cycles (177 MHz), where
// LOSTREF comes within 3.74 periods of the first missing edge at K = 1.
localparam logic [7:0] FB_NEED = 8'd80;

function automatic logic served(input logic [8:0] floor, input logic signed [4:0] steps,
                                input logic [2:0] div_in);
  return {1'b0, floor_at(floor, steps)} >= 10'(FB_NEED) + 10'(log_mult(div_in));
endfunction

endpackage
