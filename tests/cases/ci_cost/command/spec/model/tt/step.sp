* stand-in deck
