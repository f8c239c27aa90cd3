* TRIM pins at CMOS levels from a signed code, magnitude on TRIM0 to TRIM5 and sign on TRIMS
* Code 0 holds every pin at VSS, which leaves the IF loads untrimmed.
.param code=0
vtrim0 TRIM0 0 {vdd * (floor(abs(code)) - 2 * floor(abs(code) / 2))}
vtrim1 TRIM1 0 {vdd * (floor(abs(code) / 2) - 2 * floor(abs(code) / 4))}
vtrim2 TRIM2 0 {vdd * (floor(abs(code) / 4) - 2 * floor(abs(code) / 8))}
vtrim3 TRIM3 0 {vdd * (floor(abs(code) / 8) - 2 * floor(abs(code) / 16))}
vtrim4 TRIM4 0 {vdd * (floor(abs(code) / 16) - 2 * floor(abs(code) / 32))}
vtrim5 TRIM5 0 {vdd * (floor(abs(code) / 32) - 2 * floor(abs(code) / 64))}
vtrims TRIMS 0 {code < 0 ? vdd : 0}
