* ==========================================================================
* tone_level.inc
* Antenna tone level of the decks, written by tone.py --level
* ==========================================================================

.param tone = 6.325m  ; -40 dBm available from 50 ohm, peak EMF
