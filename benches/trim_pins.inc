* idac8 trim pins from the parameter trim, following the supply
etrim0 trim0 0 vdd 0 {floor(trim/1)-2*floor(trim/2)}
etrim1 trim1 0 vdd 0 {floor(trim/2)-2*floor(trim/4)}
etrim2 trim2 0 vdd 0 {floor(trim/4)-2*floor(trim/8)}
etrim3 trim3 0 vdd 0 {floor(trim/8)-2*floor(trim/16)}
etrim4 trim4 0 vdd 0 {floor(trim/16)-2*floor(trim/32)}
etrim5 trim5 0 vdd 0 {floor(trim/32)-2*floor(trim/64)}
