// unseen
