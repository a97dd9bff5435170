* trim code 3 (trim0 and trim1 high), chosen at typical
vtrim0 trim0 vdd 0
vtrim1 trim1 vdd 0
vtrim2 trim2 0 0
