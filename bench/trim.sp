* Trim code, each bit driven through 1 kOhm; code 16 is the untrimmed ratio
.param trim=16
VTRIM0 trims0 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
VTRIM1 trims1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
VTRIM2 trims2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
VTRIM3 trims3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
VTRIM4 trims4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
RTRIM0 trims0 trim0 1k
RTRIM1 trims1 trim1 1k
RTRIM2 trims2 trim2 1k
RTRIM3 trims3 trim3 1k
RTRIM4 trims4 trim4 1k
