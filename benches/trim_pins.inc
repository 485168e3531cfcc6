* TRIM PINS
* The including deck sets vdd and trim_code.
Vtrim0 trim0_source 0 {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
Rtrim0 trim0_source trim0 1k
Vtrim1 trim1_source 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
Rtrim1 trim1_source trim1 1k
Vtrim2 trim2_source 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
Rtrim2 trim2_source trim2 1k
Vtrim3 trim3_source 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
Rtrim3 trim3_source trim3 1k
Vtrim4 trim4_source 0 {vdd*(floor(trim_code/16))}
Rtrim4 trim4_source trim4 1k
