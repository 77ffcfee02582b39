# Refusal

proc numtank::fail {message} {
    return -code error -errorcode {NUMTANK REFUSED} "numtank: $message"
}
