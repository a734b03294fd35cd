* Empty model library for decks that need no device model
.lib tt
.endl tt
