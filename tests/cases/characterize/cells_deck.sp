Deck that reaches buf and, through it, inv
* amp is named in this comment only
Vdd vdd 0 0.7
XBUF in out vdd 0 BUF $ amp after an inline comment
.end
