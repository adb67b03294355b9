* ==============================================================================
* code.sp    Static trim code on trim0 to trim4
* ==============================================================================
* Bit k of the deck's parameter code, at VDD for 1 and at VSS for 0, through
* the 1 kOhm of the host's driver. Every deck that holds the bias bank
* includes it after its own .param code line.

.param bit0={floor(code/1) - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}

vtrim0 trim0_src 0 {vdd*bit0}
vtrim1 trim1_src 0 {vdd*bit1}
vtrim2 trim2_src 0 {vdd*bit2}
vtrim3 trim3_src 0 {vdd*bit3}
vtrim4 trim4_src 0 {vdd*bit4}
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k
rtrim4 trim4_src trim4 1k
