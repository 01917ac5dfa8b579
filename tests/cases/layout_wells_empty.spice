* Well diodes of a row with no M2 wells
