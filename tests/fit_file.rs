// The committed fit file against a hand calculation and a direct run

use jostle::char::{self, fit::FitFile, measure::{Point, Request}};
use jostle::kit;
use std::collections::BTreeMap;
use std::path::Path;

const CELL: &str = "sky130_fd_sc_hd__nand2_1";

#[test]
fn one_piece_agrees_with_a_hand_calculation_and_a_direct_run() {
    let file = FitFile::read(Path::new("lib/jostle_tt_fit.json")).unwrap();
    let fit = file.fit(&format!("{CELL}/A-Y"), "cell_fall").expect("the fit file holds nand2_1 A to Y cell_fall");
    let (slew, load, shift) = (0.1e-9, 0.01e-12, 0.05);
    let piece = fit.pieces.iter().find(|piece| piece.holds(slew, load)).expect("a piece holds the point");
    println!("piece over {:?} s and {:?} F: {:?}", piece.slew, piece.load, piece.coefficients);

    // Eq. 3 by hand, each variable scaled over the piece and the shifts
    let scale = |x: f64, low: f64, high: f64| (2.0 * x - low - high) / (high - low);
    let c = scale(load, piece.load[0], piece.load[1]);
    let t = scale(slew, piece.slew[0], piece.slew[1]);
    let d = scale(shift, file.shifts[0], file.shifts[file.shifts.len() - 1]);
    let [a0, b1, b2, b3, c1, c2, d1, e, f, g] = piece.coefficients[..] else { panic!("Eq. 3 has ten coefficients") };
    let hand = a0 + b1 * c + b2 * c * c + b3 * c * c * c + c1 * t + c2 * t * t + d1 * d + e * c * t + f * d * c + g * d * t;
    let evaluated = fit.value(file.shift_range(), slew, load, shift).unwrap();
    println!("hand {:.4} ps, jostle {:.4} ps", hand * 1e12, evaluated * 1e12);
    assert!((hand - evaluated).abs() < 1e-18);

    // a direct run at the same point, A falling edge into Y with B high
    let corner = kit::corner("tt").unwrap();
    let root = std::env::temp_dir().join(format!("jostle-test-fit-{}", std::process::id()));
    std::fs::create_dir_all(&root).unwrap();
    let bench = char::bench(&char::cell::named(CELL, &corner).unwrap().subckt, &corner, &root).unwrap();
    let sides = BTreeMap::from([("B".to_string(), true)]);
    let (low, high) = fit.pieces.iter().fold((f64::INFINITY, 0.0_f64), |(low, high), piece| (low.min(piece.load[0]), high.max(piece.load[1])));
    let probe = Request::probe("A", "Y", &sides, false, &[0.01e-9, 1.5e-9], &[low, high], 0.08, "drive".into());
    let drive = bench.drives(&[probe], "drive").unwrap()[0];
    let request = Request { related: "A", pin: "Y", levels: &sides, positive: false, drive, points: vec![Point { slew, load, shift }], label: "fit check".into(), kind: char::ArcKind::Combinational };
    let run = bench.run_requests(&[request], "fit check").unwrap().remove(0)[0];
    std::fs::remove_dir_all(&root).ok();
    println!("run: fall {:.4} ps, rise {:.4} ps", run.fall_delay * 1e12, run.rise_delay * 1e12);
    let bound = char::grid::bound(run.fall_delay);
    assert!((hand - run.fall_delay).abs() <= bound, "the fit is {:.3} ps off the run", (hand - run.fall_delay) * 1e12);

    // the other edge lies well outside the bound, so a swapped edge would fail
    assert!((hand - run.rise_delay).abs() > 2.0 * char::grid::bound(run.rise_delay));
}

#[test]
fn the_fit_file_is_no_larger_than_one_library() {
    let fits = std::fs::metadata("lib/jostle_tt_fit.json").unwrap().len();
    for millivolts in [0, 20, 50, 80] {
        let library = std::fs::metadata(format!("lib/jostle_tt_dv{millivolts}mV.lib")).unwrap().len();
        println!("fit file {fits} bytes, library at {millivolts} mV {library} bytes");
        assert!(fits <= library);
    }
}

#[test]
fn the_fit_file_covers_the_libraries_and_the_pending_list_names_what_it_leaves_out() {
    let path = Path::new("lib/jostle_tt_fit.json");
    let file = FitFile::read(path).unwrap();
    let library = jostle::liberty::tables::read_library(Path::new("lib/jostle_tt_dv0mV.lib")).unwrap();
    let pending = Path::new("signoff/pending");
    let listed = jostle::judged::read_fit_rows(pending, "tt").unwrap();
    jostle::char::fit::coverage(&file, &jostle::char::unseen::held_tables(&library), &listed, path, pending).unwrap();
    println!("{} tables fitted, {} left out and listed", file.fits.len(), file.left_out.len());
}
